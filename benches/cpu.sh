#!/bin/sh
# Prints `deck_cpu_s = N`: the CPU seconds (user + system) so far of the ngspice process that runs
# this script (a deck's last .control line: `shell sh $ROOT/benches/cpu.sh`), for .ci/run's table of
# CPU-minutes per bench (benches/cpu_report.py). A report figure; no row judges it.
p=$$
while [ "$p" -gt 1 ]; do
  p=$(awk '{print $4}' "/proc/$p/stat")
  case "$(cat "/proc/$p/comm")" in
    ngspice*) awk -v t="$(getconf CLK_TCK)" '{printf "deck_cpu_s = %.2f\n", ($14 + $15) / t}' "/proc/$p/stat"; exit 0 ;;
  esac
done
echo "# deck_cpu_s: no ngspice process above benches/cpu.sh"
