// Self-checking testbench of zebdualrate_output
`timescale 1ns / 1ps

`ifndef DOUT_SOURCE
`define DOUT_SOURCE dout_stimulus
`endif

module logic_tb;

  localparam int OVERLOAD_CYCLES = 8;
  localparam int CAPTURE_EDGE    = 3;
  localparam int MAX_REPORTED    = 10;
  localparam int RUN_SEARCH      = 2000;

  real  period;
  int   cycles;
  int   failures        = 0;
  int   unknown_outputs = 0;
  int   checks          = 0;
  logic clk             = 1'b0;
  logic rst_n;
  logic checking        = 1'b0;

  logic [2:0] source_dout, dut_dout;
  logic [1:0] code;
  logic       bubble, overload;

  initial begin
    if (!$value$plusargs("clock_period_ns=%f", period))
      period = 62.5;
    forever #(period / 2) clk = ~clk;
  end

  // DOUT source, one instance with the ports of zebdualrate_loop
  `DOUT_SOURCE source (
    .clk (clk),
    .dout(source_dout)
  );

  // DOUT is unknown while reset is asserted, so that a register without reset shows as X.
  assign dut_dout = rst_n === 1'b1 ? source_dout : 3'bxxx;

  zebdualrate_output #(
    .OVERLOAD_CYCLES(OVERLOAD_CYCLES)
  ) dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .dout    (dut_dout),
    .code    (code),
    .bubble  (bubble),
    .overload(overload)
  );

  // Reference. It keeps the last OVERLOAD_CYCLES samples rather than a counter, so that
  // it does not share the RTL's formulation.
  logic [2:0] history[$];
  logic [2:0] sample;
  int         edges_since_release;
  int         run_length;
  logic [1:0] expected_code;
  logic       expected_bubble, expected_overload;

  // coverage
  int bubbles_seen[8];
  int runs_ended[OVERLOAD_CYCLES + 2];
  int overload_rises    = 0;
  int sign_changes      = 0;
  int runs_cut_by_reset = 0;

  function automatic logic full_scale(input logic [2:0] value);
    return value == 3'b000 || value == 3'b111;
  endfunction

  function automatic logic thermometer(input logic [2:0] value);
    return full_scale(value) || value == 3'b001 || value == 3'b011;
  endfunction

  function automatic logic [1:0] count_ones(input logic [2:0] value);
    return 2'(value[0]) + 2'(value[1]) + 2'(value[2]);
  endfunction

  task automatic end_run();
    if (run_length > 0)
      runs_ended[run_length >= OVERLOAD_CYCLES + 1 ? OVERLOAD_CYCLES + 1 : run_length]++;
    run_length = 0;
  endtask

  always @(posedge clk or negedge rst_n) begin
    if (rst_n !== 1'b1) begin
      if (run_length >= 2)
        runs_cut_by_reset++;
      run_length = 0;
      history.delete();
      edges_since_release = 0;
      {expected_code, expected_bubble, expected_overload} = '0;
    end else begin
      edges_since_release++;
      if (edges_since_release >= CAPTURE_EDGE) begin
        sample = dut_dout;
        if ($isunknown(sample))
          fail($sformatf("DOUT source gave %b after reset", sample));

        // run bookkeeping
        if (history.size() > 0 && full_scale(sample) && full_scale(history[$])
            && sample != history[$])
          sign_changes++;
        if (!full_scale(sample) || (history.size() > 0 && sample != history[$]))
          end_run();
        if (full_scale(sample))
          run_length++;
        if (!thermometer(sample))
          bubbles_seen[sample]++;

        history.push_back(sample);
        if (history.size() > OVERLOAD_CYCLES)
          void'(history.pop_front());

        expected_code   = count_ones(sample);
        expected_bubble = !thermometer(sample);
        if (!expected_overload && run_length == OVERLOAD_CYCLES)
          overload_rises++;
        expected_overload = history.size() == OVERLOAD_CYCLES && full_scale(sample);
        foreach (history[i])
          if (history[i] !== sample)
            expected_overload = 1'b0;
      end
    end
  end

  // checks
  function automatic void fail(input string message);
    failures++;
    if (failures <= MAX_REPORTED)
      $display("FAIL at %t: %s", $realtime, message);
  endfunction

  task automatic check_outputs(input string when);
    checks++;
    unknown_outputs += $isunknown(code) + $isunknown(bubble) + $isunknown(overload);
    if (code !== expected_code)
      fail($sformatf("%s: code %b, expected %b", when, code, expected_code));
    if (bubble !== expected_bubble)
      fail($sformatf("%s: bubble %b, expected %b", when, bubble, expected_bubble));
    if (overload !== expected_overload)
      fail($sformatf("%s: overload %b, expected %b", when, overload, expected_overload));
  endtask

  always @(negedge clk)
    if (checking)
      check_outputs("cycle");

  // Coverage is judged over every pass of the run script, so a source that never makes
  // a bubble can run beside one that does.
  task automatic report_coverage(input string item, input int count);
    $display("covered %s %0d", item, count);
  endtask

  // sequence
  initial begin
    $timeformat(-9, 2, " ns", 0);
    if (!$value$plusargs("cycles=%d", cycles))
      cycles = 5000;

    // power-up reset, asserted and checked before the first clock edge
    #5 rst_n = 1'b0;
    #5 checking = 1'b1;
    check_outputs("reset before any clock edge");
    repeat (3) @(posedge clk);
    #(period * 0.3) rst_n = 1'b1;
    repeat (cycles / 2) @(posedge clk);

    // Reset in the middle of a full-scale run, away from any edge. Without such a run the
    // reset comes after the search, and the coverage line shows it.
    for (int cycle = 0; cycle < RUN_SEARCH && run_length != OVERLOAD_CYCLES - 3; cycle++)
      @(negedge clk);
    #(period * 0.2) rst_n = 1'b0;
    #1 check_outputs("asynchronous reset");
    repeat (2) @(posedge clk);
    #(period * 0.6) rst_n = 1'b1;
    repeat (cycles / 2) @(posedge clk);

    // branches taken
    for (int value = 0; value < 8; value++)
      if (!thermometer(3'(value)))
        report_coverage($sformatf("bubble_%b", 3'(value)), bubbles_seen[value]);
    for (int length = 1; length <= OVERLOAD_CYCLES; length++)
      report_coverage($sformatf("run_of_%0d", length), runs_ended[length]);
    report_coverage($sformatf("run_of_%0d_or_more", OVERLOAD_CYCLES + 1), runs_ended[OVERLOAD_CYCLES + 1]);
    report_coverage("overload", overload_rises);
    report_coverage("sign_change", sign_changes);
    report_coverage("reset_in_run", runs_cut_by_reset);

    $display("checks %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("logic_tb finished");
    $finish;
  end

endmodule
