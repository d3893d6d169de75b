# sar: Verilator option swallowed by ngspice

## Failure

The cosim rule ran `ngspice vlnggen -Wno-fatal ...`. ngspice read `-Wno-fatal` as its own short options, wrote its log to a file named `-fatal` in build/cosim and passed nothing to Verilator. The shared library was built, so the rule passed while every Verilator warning went unseen.

Run: `make cosim`, then `ls build/cosim`.

## Cause

ngspice parses every argument that starts with a dash, wherever it stands on the command line.

## Fix

The rule passes only the source files, so Verilator warnings are fatal. The RTL is clean under `verilator --lint-only -Wall`. Options for Verilator would have to follow `--` on the ngspice command line.
