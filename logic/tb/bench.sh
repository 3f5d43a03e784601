#!/usr/bin/env bash
# logic_tb: the bench's own stimulus, then the loop model at its design values, driven past
# full scale by a 1.25 FS tone so that its DOUT holds full-scale runs
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic_tb}
mkdir -p "$work"

python3 "$root/model/run_model.py" --params "$root/model/nominal.json" --rate fast --include-only --workdir "$work/model"
exec "$root/logic/tb/run.sh" --source zebdualrate_loop "$root/model/loop.sv" --include "$work/model" \
  +amplitude=1.25 +tone_hz=62500 +noise=1 +mismatch=1
