# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in. Runs named here are hand runs of
the bench at the typical corner unless stated; runs named by a letter are those listed under Results in the README.

## delay_cell and ctrl_bias

**Band span 1.12 instead of 1.30 or more.** The first cell had 2-fin switches under a 40 uA starving current. At the
input's mid-swing a 2-fin switch carries about 12 uA, so the switch and not the starving device set the delay, and the
part of the delay that the control current does not move was half of it. The switches went to 6 fins and the fixed
current to 22.5 uA, about 3 uA a switch fin at the fast end of a band. The span is now 1.33 to 1.35.

**Switched MOS capacitors as band loads.** A load made of an nmos and a pmos gate with source and drain on the enable
lines kept about 30% of its capacitance when switched off, and the off loads tripled the base load. The band loads are
ideal capacitors behind transmission gates instead.

**First band step 1.23, overlap 7.6%.** The load weights were first set against the 0.4 fF base capacitor, but about two
thirds of the base load is device capacitance. The weights were set again from the measured delay increment of each
load, aiming at a largest step of 1.19; the line bench measures 1.21.

**Control current ratio short of the tail's fin ratio.** A 3:8 tail gave a current ratio of only 1.31 at the cells,
because the fixed device and the tail lose current as vbp falls. The tail is 4 fins against 9, which gives about 0.37.

## bias_gen

**Unit current moved 17%/V with supply.** A plain 4:1 beta multiplier suffered from drain-induced threshold shift on the
degenerated device and unequal drops across the pmos mirror. An nmos cascode with a diode-biased gate, a low-voltage
pmos cascode on the mirror and a separate pbias branch bring it to ±0.3% over ±5% supply at tt and +2.7% at slow.
Longer core devices alone did not help, since the error came from unequal drain voltages.

**Bench read `started = 1` while its comparisons had failed.** The operating-point vectors were gone after the
transient, and the flag defaulted to 1. The figures are now carried in control variables and the flag is set only after
every check passes.

## div4_tspc

**Divide by two at the slow corner at 1.25 GHz.** In each output stack the data device sat next to the output with the
clocked device below it, so the held-high output shared charge with the discharged stack node while the clock was low,
and the first stage's output half-clocked the second stage. The clocked device was moved next to the output, and the
divider now divides by four from 0.25 to 6 GHz at every corner.

**Operating point failed at slow and cold.** With the clock low at time zero the divider's nodes had no driven DC level.
The bench's clock starts high, so every divider net is driven at the operating point.

## tap_mux and strobe_buffer

**Strobe edge 33 ps with a 3/10-fin buffer.** The 21 fF load needs about 0.4 mA at the slow corner. The buffer is now a
5/6-fin predriver and a 28/36-fin driver, with 17 ps edges at the slow corner and 18 ps with doubled wire.

**Mux path 76 ps, tree edge 77 ps.** The 1-fin tap buffer drove five gate pairs in series and the large predriver gate.
An active restore stage after the tree now isolates the tree from the predriver.

**Odd taps 4 to 10 ps away from even taps.** On the slow tree edge each restore stage switches at its own threshold, and
the odd path had one stage where the even path had two. The odd stage uses 1-fin enable devices and a 2-fin pmos
inverter, which brings the difference under 1 ps at the typical corner and under 2.7 ps at the corners.

## phase_detector and line_gate

**Reset pulse 88 ps at tt.** The kit DFFASRHQNx1 takes about 50 ps from reset to QN, and two delay stages were added on
top. The flops now store the inverted level and are cleared through the set pin (about 28 ps) by one AOI21 gate with no
added delay, for 37 ps at tt.

**Reset pulse 61 to 68 ps at slow.** A pass gate loaded the flop output with the 8-fin upb driver, and the clear
pull-down was weak. Each flop output now drives only a 1-fin inverter and the clear gate, with a 6-fin series pull-down.

**Late sampler clocked on the falling reference edge.** The delay chain had an odd number of inversions. The clock is
taken one stage further on.

**Lock window -22 to +6 ps at tt.** The feedback delay was too slow and the reference delay too short. The window is now
-15 to +11 ps at tt.

**Kit flip-flops in the samplers cost 7 times as much to simulate.** The kit netlists carry their parasitic resistors
and capacitors. The three samplers are 20-transistor static flip-flops of the block's own.

**Second and third corrections after reset had the wrong sign at slow.** In a hand run of the 96-point sweep at the
slow corner and 2.5 GHz, with the line 0.25 periods long, the detector's clear was released through 1-fin pull-ups and
still held the set pins when the next pair of edges came. The clear pull-ups are now 2, 2 and 3 fins, and the pd bench
at that point reads three downward steps of 85, 56 and 33 mV (run F).

**Latch clocks swapped in the first line_gate.** The latch was transparent while the input was high, which lets the
enable change in the middle of a pulse. The pmos is clocked by the input and the nmos by its complement.

## charge_pump

**Drift of 0.3 to 0.6 fC a cycle at the window ends.** The floating dummy node swung to the rails on up and dn edge skew.
It now carries 30 fF, and each source steers between vctrl and the dummy through transmission gates, so no source ever
turns off.

**Replica loop oscillated at the fast corner.** Two high-impedance poles and a grounded 20 fF capacitor left no phase
margin. Miller compensation with a nulling resistor gives at least 88 degrees.

**vctrl stepped 7 to 11 mV on preset release.** The leg gates dumped charge onto the slow amplifier output. The legs
hang on a diode node through a folding mirror, the legs are gated during preset and the dummy is tied to vctrl.

**Up and dn 7.1% apart at 0.50 V at slow.** The real bias_gen gives a 5.8 uA unit at slow, and the 2-fin pmos sources
leave saturation at the top of the window. Sources of 4 fins a unit brought it to 1.9% in a hand run of an earlier
session, whose netlist did not survive; the pump is to be drawn again that way and run through the pd and loop benches.
Run G still reads 7.1%.

## Loop

**Operating point at the fast corner did not converge.** Nodes behind the off transmission gates of the band loads see
only sub-femtoampere leakage at -40 C. Every simulation runs with a 1 Gohm shunt on each node (rshunt), which leaves
microsecond time constants on femtofarad nodes and does not touch the loop's dynamics.

**Time step too small at the fast corner.** The whole loop deck stalled on one time point near a reference edge at
-40 C, at a 5 ps and at a 4 ps largest step, and a repeat at 2 ps made a 1.25 GHz run too long for CI. The stall went
away with the divider removed or held in reset, or with 1 fF more on its clock branch. No logic reads `clk_div4` in
this run yet, so the loop bench holds the divider in reset; the divider itself is covered by the div bench at every
corner. A run that still stalls is repeated once at a 3 ps step, which the bench prints as `loop_max_step_ps`.

**Loop gain near lock about a third of the design value.** At tt and 2.5 GHz the vctrl step per cycle near lock
corresponds to a pump current of 10 to 20 uA, against 55 uA of nominal code current, so the loop settles with a gain of
about 0.05 a cycle and needs about 60 cycles to come within 1%. Short pulses deliver only part of the nominal charge.
The bandwidth row stays open until the model, fitted to the pd bench, sets the pump table.

**pd bench stopped on single time points at the fast corner.** At -40 C and a 4 ps largest step, trapezoidal
integration gave up ("timestep too small") on one time point in one or two of the 24 transients of a run, on a node
that changed from run to run (a bias_gen node, ref_r). In hand runs of the failing transient, changed one thing at a
time, the point sat 6 ps after a clock edge of the bench's sources and moved with that edge; tolerances (reltol,
abstol, vntol, gmin), the iteration limit and the bias generator's sizes and capacitors did not move it, gear passed
it and the whole sweep, and a damping of xmu = 0.45 passed it. In run F, with xmu = 0.45, the fast corner still
stopped on another transient. With a 2 ps largest step at both frequencies (and xmu = 0.45, which every run now uses)
the fast corner ran all 24 points at either wire load (run G). The loop bench
still stops at a 4 ps step at the fast corner and repeats at 3 ps.

## Benches

**pd bench took about an hour a corner.** The first sweep ran 96 release points (12 line delays, four release phases,
two frequencies), each a separate transient with its own operating point at about 37 s of CPU. The sweep keeps six
line delays (0.25, 0.55, 0.85, 1.15, 1.45 and 1.6 periods) and two release phases (reference high and reference low),
24 points, which took 16 to 21 minutes a run in run G with the 2 ps step and eight jobs on eight cores.

**Line probe found no edge in the slowest bands.** The loop bench's band choice ran each band for 1.6 periods, and the
slowest bands are later than that. A missing edge within the window now reads as a late line, which is what the search
needs to know.
