`timescale 1ns / 1fs

// Clock for the loop model and the DOUT record of its run
module zebdualrate_loop_tb;
  `include "loop_params.svh"

  logic clk = 1'b0;
  logic [2:0] dout;
  integer cycles = 0, settle = 0;
  integer record, trace = 0;
  integer edges = 0;
  string record_path, trace_path;

  zebdualrate_loop loop (.clk(clk), .dout(dout));

  always #(PERIOD_S * 0.5e9) clk = ~clk;

  initial begin
    if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("record=%s", record_path))
      $fatal(1, "zebdualrate_loop_tb: +cycles and +record are required");
    void'($value$plusargs("settle=%d", settle));
    record = $fopen(record_path, "w");
    if (record == 0)
      $fatal(1, "zebdualrate_loop_tb: cannot write %s", record_path);
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0)
        $fatal(1, "zebdualrate_loop_tb: cannot write %s", trace_path);
    end
  end

  // DOUT of decision n is read at edge n + 1
  always @(posedge clk) begin
    if (edges > 0) begin
      if ($isunknown(dout))
        $fatal(1, "zebdualrate_loop_tb: DOUT unknown in cycle %0d", edges - 1);
      $fdisplay(record, "%0d %0d", edges - 1, $countones(dout));
      if (trace)
        $fdisplay(trace, "%0d %b %0d %b", edges - 1, dout, loop.pointer, loop.dac_select);
      if (edges == settle + cycles) begin
        $fclose(record);
        if (trace)
          $fclose(trace);
        $display("record complete, %0d cycles", edges);
        $finish;
      end
    end
    edges = edges + 1;
  end
endmodule
