# Digital helper: design failures (calibration sequencer, d_cosim cell, model)

Each entry: what failed, its cause, its fix, and the run that showed it.

1. **Output bits 31..36 of the d_cosim model read wrong.**
   After the CAL_SKIP STEP the model showed CAL_DONE = 0, PHASE = 0 and SIDE = 1 (should be 1, 3, 0).
   Cause: ngspice's Verilator shim (verilator_shim.cpp, as installed) tests output bits with `(1 << i)`,
   an int shift, and out_vec is 37 bits wide (a 64-bit Verilator port). Fix: `make sequencer` copies
   the installed shim into build/rtl/shim, widens the shift to 64 bits, and points vlnggen at the copy
   through $sourcepath (a .spiceinit in build/rtl). Run: a small ngspice deck with the library built
   from the unpatched shim against one built by `make sequencer` (DONE/PHASE/SIDE 0/0/1 against 1/3/0).

2. **vlnggen named the library ".so".** It takes the base name from a `.v` argument only; for the
   `.sv` source it produced `_obj_dir/` and `.so`. Fix: the Makefile copies the source to
   build/rtl/cal_sequencer.v (Verilator reads .v as SystemVerilog by default). Run: first `make sequencer`.

3. **d_cosim could not load the library from a cell file.** `$ROOT/build/rtl/cal_sequencer.so` in
   ip/cal_seq.sp reached ngspice literally: signoff substitutes $ROOT in a bench deck, not in a cell
   file (checked with a probe deck: the deck's `$ROOT` became the project root). Fix: the cell holds no
   .model card for the sequencer; every deck that instantiates cal_seq holds
   `.model cal_seq_rtl d_cosim simulation="$ROOT/build/rtl/cal_sequencer.so" delay=300p`.
   Run: `signoff sim signoff/dev_digital.toml seq_cosim --corner tt_1p20V_27C` (first try).

4. **Reset at time 0 did not reach the model's registers.** With RST_N low from t = 0, the
   Verilator model kept its registers at 0 (bank codes 000, trim 0): Verilator acts on edges, and an
   input that starts low has no falling edge. Fix: under `ifdef VERILATOR` the registers start at their
   reset values (the product holds RST_N low at power-up); Icarus and synthesis see the plain
   asynchronous reset, and the Icarus test checks it. Run: seq_cosim at tt, seq_cosim_reset_ok = 0, then 1.

5. **`>` in a .control `let` wrote files.** `let x = (a > b)` is output redirection in ngspice's
   control language; it left files named `0.5*vdd_v)` in the run folder. Fix: `gt`, `lt`, `eq`.
   Run: seq_cosim at tt (first try).

6. **"Timestep too small" at 480.345 ns in seq_cosim** (`tran 10p 760n`, trouble with node vdd#branch),
   330 ps after a STEP edge, while the sequencer's outputs switched through the dac_bridges into the
   buffers. The same deck with `tran 20p 760n 0 50p`, and also with the d_cosim delay at 250 ps,
   ran to the end. Cause not found; the failure depends on where the time points fall around the
   d_cosim output events. Fix in the bench: `tran 20p 760n 0 50p`. Runs: seq_cosim at tt through
   signoff (10p: fails twice at the same time point); the deck signoff wrote, run by hand in ngspice with
   20p and a 50 ps largest step, and with 10p and delay 250 ps: both ran to the end; then seq_cosim
   through signoff with the fix at all three corners: passes. The lead's top level may meet the same:
   a largest time step is the first thing to try.

7. **Comments beginning "Verilator ..." are pragmas.** A comment `// Verilator models edges only`
   stopped Verilator with BADVLTPRAGMA. Fix: rephrased. Run: `verilator --lint-only -Wall`.

8. **CALSEQ bank number printed 0 and 1 for capacitors 8 and 9.** `kidx_q + 3'd5` is 3-bit
   arithmetic. Fix: `int'(kidx_q) + 5`. Run: seq_cosim at tt (the CALSEQ lines of the log).

## Observation for the lead (not a failure of the code; the rule is implemented as specified)
With the offset trimmed to within a trim step, both searches of a capacitor usually end on the same
code c (the crossing lies between c - 1 and c), so (a + b - 1)/2 = c - 0.5 is a tie almost every time,
and the tie rule picks the code nearer 4, not the one with the smaller residual. The residual left in
a bank can reach one code (0.5 unit) and adds to the sum below the next capacitor. In the Python model,
random arrays with 0.08 unit per sqrt(unit) mismatch set CAL_ERR (a search saturates at the MSB) in
3 of 6 seeds (tests/test_sequencer.py seeds 3, 5 and 6).
