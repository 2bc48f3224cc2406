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

**Thermometer ladder ran faster in a running line than from the operating point.** A second ladder of seven
thermometer-decoded loads, each a capacitor whose bottom plate an nmos switch grounds, with 8-fin switches, a 35 uA
fixed current, a triode device in the bias generator's degeneration and a regular-threshold share of the control tail,
met every band row at tt, slow and fast at both wire loads in the line bench (span 1.31 to 1.37, overlap at least 13.3%,
commit c3a35df). In the loop run at tt and 2.5 GHz the line then settled at 273 ps instead of the 400 ps that the line
bench read at vpreset, and the loop lost the band. The line bench measures one edge from the operating point, where
each open load's bottom plate sits at ground through its 10 Mohm bleed, so on every falling output the plate went below
ground, the open switch conducted and the load acted as closed. In a running line the plates float up to the output's
swing and the open loads vanish: band 0 read 261 ps both from the first edge and in steady state once the bleeds went
to the cell output, and the line bench then read an overlap of 4.3% at tt, since the loads had been sized on the wrong
delays. The ladder went back to the three binary loads behind transmission gates, whose first and steady edges agree
within 4 ps at tt and 9 ps at fast (band 3). The ladder rows stay open. A future ladder must be sized from a line that
is running, not from one edge.

**Thermometer ladder sized in a running line: span 1.29 at slow.** Seven thermometer-decoded loads behind transmission gates,
sized from a running line, with 8-fin cell switches, read a band 0 span of 1.287 at slow (line bench, branch ladder2 at
e4dd3ff). At 125 C the switches carried about 5.5 uA a fin at the fast end and set the delay there. The switches went
to 10 fins.

**Steps shrank to 1.13 to 1.15.** The 10-fin switches added gate capacitance to band 0's base load, so the loads sized
for the 8-fin cell stepped short (commit cd3463f). The loads were sized again from running-line delays of the 10-fin
cell: steps 1.161 to 1.170 at tt, 1.168 to 1.179 at slow and 1.143 to 1.159 at fast (commit 7bcf085).

**Slope fell up to 5 times between vpreset and one step faster at the fast corner.** With the preset at 0.09 of the
fixed current and a control cap of 0.37 at -40 C, the point one step faster lay on the flat part near the cap. The
preset replica now gives 0.08 and the control tail has a regular-threshold share, which raises the cap to 0.40 at fast,
0.48 at tt and 0.57 at slow. The slope now falls 1.2 to 1.7 times within a band.

**The first edge reads 3 to 7 ps fast even with transmission-gate loads.** A train of ten edges settles within 0.5 ps by
the third edge (band 0 at tt: 381.6, 384.9, 386.2, 386.4 ps). The line bench reads the fourth edge of a train at the
band's own period, and the model's tuning curve reads the second edge launched after each step of vctrl in one running
transient a band.

**Fixed current moved with process and temperature together.** The bias generator's operating point into a 14-fin
mirror gave 27.3 uA at ss and -40 C and 58.6 uA at ff and 125 C, against 38.4 uA at tt. The standard corners pair ss
with 125 C and ff with -40 C and hid most of it, but at the crossing ss, 0.665 V, -40 C the fastest line was 402 ps and
the smallest overlap 9.2%, and at ff, 0.735 V, 125 C band 7 spanned 1.425. A larger share of the triode device
flattened the temperature term and widened the process term (27.9 to 54.4 uA). The line itself hardly moves with
temperature at a given current (band 0 at the top of control, 340, 334 and 330 ps at -40, 25 and 125 C at tt with an
ideal 4.5 uA unit), so the fix went into the bias generator (see bias_gen below).

**Band spans 1.29 at ss and -40 C and 1.39 at ff and 125 C.** With the new fixed current the control cap's tail, 8 lvt
and 26 rvt fins, still rose 21% from -40 to 125 C, because the rvt share grows as its threshold falls. Band 0 spanned
1.289 at ss, 0.665 V and -40 C and band 3 1.394 at ff, 0.665 V and 125 C (line bench with the old tail, a hand run
of the working tree before commit 5a44dbc). The tail is now 10 lvt and 17 rvt fins, which rise about 10% over the range at the same level at tt, and the
spans read 1.298 and 1.381 there (line bench at commit 5a44dbc). Every band step stays at about 1.17, and the
narrower band 0 remains the lowest span at every corner.

**A four-lane burst moved the master line by 5.5 ps.** With every lane's cells straight on the master's `vbn` and
`vbp`, a burst after idle moves each lane cell's starving-device drain from its rail to its running level, and the
gate-drain capacitance carries that charge onto the shared nodes. In the whole `dll_top` at tt and 2.5 GHz, started at
the lock level with all four lanes bursting after four idle cycles, the master's error moved by -4.9 ps on the
burst's first cycle and +5.5 ps on its last, and a lane's cells 1 to 4 came 1.9 ps fast on its first edge (burst run
at commit 8b0c625). ctrl_bias at four times its current would halve the kick only. Each lane now takes the bias
through 100 kohm and 400 fF, so the kick stays on the lane's own capacitor and reaches the master over 43 ns. The same
run then read 0.35 ps on the master and 0.59 ps on a lane (loop bench at commit faeabe6). 10 kohm left 20% of the
lanes' gate load on the master above the filter's corner and a 1.1 ps move; 200 fF let a lane drift 0.8 ps from the
master at fast during the burst.

**Shared bias pole at 0.54 GHz.** With 82 starving gates, about 115 fF, on `vbn` at 1:1 current its pole fell to 0.54
GHz at slow, under five times the fast corner's top loop bandwidth (162 MHz). ctrl_bias runs at twice the cells'
current, and behind the lanes' filters the master's `vbn` and `vbp` keep their poles near 3.9 and 5.6 GHz at tt.

**Bands span 1.414 at tt and 1.435 at ff at 0.735 V and 125 C.** The control current's cap rises 18% against the fixed
current from -40 to 125 C at every process and supply (ctrl_bias's operating point with `vctrl` at vdd: 0.445 to 0.527
at tt, 0.440 to 0.524 with ff devices at 0.735 V), not the 10% once given for it. At 0.665 V the cells' switches limit
the fast end more when hot and take that rise up, so band spans with ss devices move by up to 0.016 over temperature; at
0.735 V the switches hardly limit, and with ff devices the spans rise from 1.359 to 1.378 at -40 C to 1.415 to 1.435 at
125 C (run BF). Read as span - 1 = k·r, with r the cap over the fixed current and k the share of the delay that the
current sets, k runs from 0.79 to 0.86 with ff devices at 0.735 V down to 0.46 to 0.74 with ss devices at 0.665 V, while
r differs by under 3% between ss and ff devices at one temperature and passives. A tail that holds ff under 1.4 at 125 C
therefore lowers the span with ss devices at 125 C by as much in r, and the overlaps that ss devices set fall with it.
Three tails, each with the preset replica's copy at 2.5 times, ran in the line bench's deck at the hot and cold ends
(run BH): 14 lvt fins, flat over temperature, read 1.413 with ff devices at 125 C but 1.426 at the fast corner, whose
row it broke, and an overlap of 6.73% with ss devices and passives at -15% (9.07% before, a listed miss); 12 lvt and 9
rvt fins, rising 9%, read 1.428 with ff devices at 125 C and 1.405 at the fast corner, breaking its row too, with an
overlap of 8.11% there; 11 lvt and 9 rvt fins, chosen from the fit to keep every held row, read 1.4006 with ff devices
at 125 C, 1.383 at tt and 1.374 at the fast corner, with overlaps of 10.27% at ss, 0.665 V and -40 C and 10.44% at slow,
but the listed overlaps with passives at -15% and at slow with doubled wire fell from 9.07 and 8.82% to 7.07 and 6.71%.
None went in. Within a tenth of the listed overlaps the fit's best tail, 10 lvt and 15 rvt fins, would read about 1.419
with ff devices at 125 C. The spread comes from the switches' strength against the starving current over process and
supply, which the cap, a copy of the fixed current, cannot follow; the row `band_span_hot_high_supply` stays open.

## bias_gen

**Unit current moved 17%/V with supply.** A plain 4:1 beta multiplier suffered from drain-induced threshold shift on the
degenerated device and unequal drops across the pmos mirror. An nmos cascode with a diode-biased gate, a low-voltage
pmos cascode on the mirror and a separate pbias branch bring it to ±0.3% over ±5% supply at tt and +2.7% at slow.
Longer core devices alone did not help, since the error came from unequal drain voltages.

**Beta multiplier alone rose 1.5:1 over temperature.** Its current is n·vt·ln 8 over the degeneration, and the triode
device in series (gate at vdd) only partly offset it: ±21% over -40 to 125 C at tt, ±19% at ss, ±22% at ff, and +7%
from 0.665 to 0.735 V through the triode's gate. A triode degeneration of long devices flattened temperature to ±2% but
moved 20% low at ss and 24% high at ff, and its gate still followed vdd. The generator now sums the beta multiplier,
with a plain resistor, and a threshold-referenced core (nc1's gate-source voltage across R2, through an slvt follower)
that falls with temperature, about 1:2, into the nbias diode. The sum stays within ±2.6% over temperature at every
corner and supply, and its threshold share rises at ss, so the unit reads 4.38 to 4.75 uA at slow, 4.92 to 5.28 at tt
and 5.69 to 6.06 at fast over temperature and supply (bias bench at commit b6480af). That lies inside 4.2 to 6.8 uA,
where a line run from an ideal unit current keeps 10% in hand at both ends of the range at every corner and crossing
(hand line runs with an ideal current at commit f44ee0a). The resistors still set the level, so it moves with
res_scale, and the unit is 28% higher at fast than at slow.

**The search stopped in band 1 at 1.25 GHz at fast.** The first summed generator gave 6.2 uA a unit at fast, and band
1 at `vpreset` read 399 ps there, under half the 800 ps period, so the detector read it as not early and the search
kept it; the model failed to lock at 1.25 GHz (`make cases` at commit 5a44dbc). The search needs band 1 at `vpreset`
over half a period at the lowest frequency, so the line's fast end must not run much faster than about 280 ps at any
corner. The level went down 5% (R1 20 kohm, R2 71.5 kohm), and band 1 at `vpreset` reads 419 ps at fast and 405 ps at
ff, 0.665 V and 125 C (line bench at commit b6480af).

**Start-up held on in the running state.** The first summed generator kept the beta multiplier's start-up inverter
on its core diode, which now sits at 0.8 uA a fin; at ff and 0.735 V the inverter's long pmos beat its nmos and the
start-up device ran 250 mV on (bias bench, a hand run of the working tree before commit 5a44dbc). The start-up inverters now sense nodes
that sit near 0.45 V once running (`ncasc`, and `b` for the second core), and their start-up gates read 240 mV off and
under 30 mV at every corner.

**A mismatch sample powered up with the beta multiplier starved.** In the slave bench's sample 10 at the fast corner
the master line ran far too slow from its operating point, and a 1 us supply ramp of that sample's bias generator alone
ended with `pgate` at 8 mV, `pcasc` at 0.53 V, `ncore` at 0.18 V and `ncasc` at 0.69 V, with the unit 8% low on the
threshold-referenced core alone. nn7, which set the pmos cascodes' gate, took its gate from `ncore`, so a starved
core held its own cascodes off, while `np5` on the low `pgate` held `ncasc` up and the start-up read a running core
(slave bench at commit da3e5f1). nn7 is now a copy of the `ncasc` diode nn6 (252 nm, one fin), which carries the same
0.8 uA in normal operation and pulls `pcasc` down whenever `pgate` is low. The same sample then ends at `pgate` 0.443
V. Of 150 samples of the generator alone at the fast corner, ramped from 0 V over 1 us with 0.2 ns steps, 4 (samples
10, 19, 69 and 122) stayed starved with the old gate and none with the new (hand runs at commit aa18b2f).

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

**A tap change while the strobe was idle pulsed dqs_out.** With polarity restored after the tree from sel0, even taps
idled low and odd taps high, so an even-to-odd change moved the tree at once and the restore stage followed only after
sel0's inverter. The mux bench steps the select through every even-to-odd and odd-to-even change with the strobe idle
low and idle high, and with the mux of commit 20b2764 it counted 192 runts of up to 708 mV on dqs_out at tt. Odd taps
are now restored ahead of the tree, so every tree input idles at one level, and the bench counts none at tt, slow and
fast.

**Odd taps 5 to 7 ps early with 2-fin restore inverters.** An odd tap pulls the tree up through its restore inverter's
pmos, where an even tap pulls it through the 1-fin pmos of its tap buffer, so the extra inversion more than paid for
itself on the rising strobe (6.5 ps early at tt with the first sizes). A 1-fin pmos left odd rising strobes 3 to 7 ps
late. The restore pmos is now 2 fins at twice the minimum length. With a 2-fin restore nmos the odd paths stayed within
2.4 ps of the even ones at the three corners, but odd falling strobes came 6.5 ps late at slow with doubled wire, where
the tap buffer's 1-fin pmos charges the longer tap wire ahead of the restore inverter. A 3-fin nmos holds the odd paths
within 2.8 ps at the corners and 3.8 ps with doubled wire (hand runs of the mux bench's path runs).

**Rise path 11 ps behind fall.** The output buffer's first inverter, at 1 by 2 fins, tripped late on the tree's slow
rising edge (85.7 ps against 74.8 ps at tt, 20 ps apart at slow). At 2 by 2 fins the rise paths are 4 to 10 ps shorter
and the fall paths 2 to 3 ps longer, within 3 ps of each other at tt and 7 ps at slow.

## phase_detector and line_gate

**Reset pulse 88 ps at tt.** The kit DFFASRHQNx1 takes about 50 ps from reset to QN, and two delay stages were added on
top. The flops now store the inverted level and are cleared through the set pin (about 28 ps) by one AOI21 gate with no
added delay, for 37 ps at tt.

**Reset pulse 61 to 68 ps at slow.** A pass gate loaded the flop output with the 8-fin upb driver, and the clear
pull-down was weak. Each flop output now drives only a 1-fin inverter and the clear gate, with a 6-fin series pull-down.

**Reset pulse read 60.1 ps at slow.** The pd bench lined the line edge up with `line_in`, which trailed the detector's
reference by 3 to 4 ps. Lined up with the detector's own reference input it reads 55.9 ps at slow, 37.1 ps at tt and
26.6 ps at fast (hand runs of the pd deck at commit 0947f4a).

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

**Lock window off-centre.** With the pump staircase's feedback through copies of the line's last two cells, the
window samplers read in the window from -15.0 to +7.2 ps at tt and from -12.7 to +5.5 ps at fast (make cases at
a7aabb1), so the logic bench's cases of a loop settled 8 ps late at tt and fast never locked. The late sampler took the
falling complement of the feedback, which needs about 23 ps of set-up, against a chain of long devices, so the late
edge was a small difference of two large delays and spread from +5.5 to +13 ps over the corners. It now samples the
same rising feedback as the ahead sampler on a reference delayed by short devices, the feedback delay of the early edge
is faster (4 fins in its first stage, with a matching dummy load on the reference side), and the window reads -13.0 to
+13.1 ps at tt, -14.9 to +19.0 ps at slow and -10.7 to +9.5 ps at fast (make cases at c30454a). A mirrored window, with
the late sampler clocked by the feedback, read ±13.5 ps at tt but +20.4 and +8.0 ps on the late side at slow and fast,
and 2-fin inputs in the samplers shrank the window to about ±8.5 ps at tt. The window's width follows the samplers'
capture time, about 1.6 times longer at slow than at fast.

**Detector's nominal offset: a gate's output edge against the line's (attempt 1 for the match bench's nominal row).**
With mismatch off the match bench reads a static error of -2.1 to -2.4 ps. The detector's part of it comes from the
reference and line_in leaving line_gate's 3-fin inverter with a faster edge than fb leaves cell 15, so the detector's
inputs switch at different points of their edges. A side branch from a49c961 gave line_gate's output
stage the shape of delay_cell (starved devices on the line's vbn and vbp, its band loads and a tap buffer load) and
the detector_input copy 6-fin inputs. In hand runs of the match bench's detector transient at tt the nominal die's
error moved from -2.63 to +1.56 ps, past zero, and the detector's sigma over 50 seeds rose from 1.29 to 2.03 ps, as
the starving devices' offsets now act on both inputs. The change alters line_gate's ports and so needs a fresh reading
of the plan; it was stopped before the slow and fast corners, the loop and make cases were run, and not merged. The
nominal row stays open. A gate stage with part of the starving, or the same stage on larger devices, is the next try.

## charge_pump

**Drift of 0.3 to 0.6 fC a cycle at the window ends.** The floating dummy node swung to the rails on up and dn edge skew.
It now carries 30 fF, and each source steers between vctrl and the dummy through transmission gates, so no source ever
turns off.

**Replica loop oscillated at the fast corner.** Two high-impedance poles and a grounded 20 fF capacitor left no phase
margin. Miller compensation with a nulling resistor gives at least 88 degrees.

**vctrl stepped 7 to 11 mV on preset release.** The leg gates dumped charge onto the slow amplifier output. The legs
hang on a diode node through a folding mirror, the legs are gated during preset and the dummy is tied to vctrl.

**Up and dn 7.1% apart at 0.50 V at slow.** The 2-fin pmos sources needed too much overdrive at 0.665 V and left
saturation at the top of the window. Sources of 4 fins a unit, with the `pfast` diode and the up replica scaled alike,
keep the unit current (4.946 uA at tt) and bring the worst mismatch at slow to +3.4% (code 1, 0.15 V), and -0.5% and
-1.9% at code 15 at 0.15 and 0.50 V (operating-point scan of the pump at commit 3c6e454).

**Pump charge depends on the cycles before it.** In a settling decay at tt the pump delivered 0.78 of the charge
that the staircase, whose errors alternate in sign, gives at the same error (`benches/charge.py --decay`, commit
8d20cd1). The steering dummy node was held only by its capacitor: after one-sided pulses it fell about 35 mV below
vctrl, and each later switching shared charge between the source nodes and vctrl, so the transistor loop settled at
about half the model's K and model_agreement missed by 30 to 50%. A follower from vctrl to the dummy node, with both
input pairs on one output as in the replica amplifier and biased from the pump's own unit copies, now holds the node,
and the settling time constants of model and transistors agree within 0.33% at tt (loop bench by hand at commit
0a308eb).

## dll_ctrl

**Band 0 under half a period read as late.** The early sampler reads the line's output level at the reference edge, so
a line shorter than half a period reads not early too. At 1.25 GHz band 0 at `vpreset` is 373 ps at the slow corner,
0.47 of the period (run M), and in a logic bench run on trial parameters of the same ladder the search kept band 0 there
and ended in `cal_fail`. Band 0 is now kept only when band 1 reads not early as
well; band 1 early means that band 0 was read on the wrong half period, and the search goes on from band 1.

**Above the range the search gives up past band 7.** With the reference faster than band 0 can reach, slower bands more
than 1.5 periods long read early, so the search now steps through them and raises `cal_fail` past band 7 instead of
after the lock time-out in band 0. Either way `cal_fail` is set with the status readable; the logic bench accepts both.

## Loop

**Operating point at the fast corner did not converge.** Nodes behind the off transmission gates of the band loads see
only sub-femtoampere leakage at -40 C. Every simulation runs with a 1 Gohm shunt on each node (rshunt), which leaves
microsecond time constants on femtofarad nodes and does not touch the loop's dynamics.

**Time step too small at the fast corner.** The whole loop deck stops on one time point at a 4 ps step at -40 C, at the
end of the detector's clear pulse (`clear_n` rising, `up_a` and `dn_a` falling through the flops' set pins), with the
divider running or held in reset: at 1.477 ns at 2.5 GHz and 1.945 ns at 1.25 GHz in hand runs at commit 968b932.
itl4 = 100, 2 fF more on the clock inputs and the KLU solver did not pass it; trtol = 1 and xmu = 0.3 passed it and
stopped later. The first loop's note that the divider caused it did not hold. The loop bench repeats a stopped run at
4 ps and then at 3 ps and prints the step it used. At tt and 1.25 GHz the run also stopped at 8 and 6 ps (a hundredth
and three quarters of it) at the line gate's release, so the step of a hundredth of the period only holds at 2.5 GHz.

**Divider held in reset, and `clk_div4` sampled mid-change.** The divider counted on the same reference edge that moves
the detector's flags: at fast and 2.5 GHz `clk_div4` rose 32 ps after it and the flags 86 ps after it. The divider
branch of `clk_buffer` takes one inversion more, so the divider counts on the falling edge. In 25-cycle probes at
commit 23142e1 the worst time from a flag change to the next `clk_div4` rise was 94.8 ps (slow, 2.5 GHz) and from a
`clk_div4` rise to the next flag change 230 ps (tt, 2.5 GHz); the divider draws 0.7 to 1.8 uW. It now runs in every
loop run.

**Detector reference path 3 to 4 ps ahead of the line.** The detector's copy of `line_gate` drove only the detector's
4-fin input while the line's gate drove cell 0. The copy now drives copies of cells 0 and 1, and `line_in` a copy of the
detector's input stage. The static phase error at tt and 2.5 GHz went from 5.65 ps (run G) to 3.24 ps (hand run of
the loop bench at commit 968b932 with this change alone).

**Loop gain near lock about a third of the design value.** The first loop took the pump's gain from its static
current. The pump's net charge a cycle against phase error, measured in one staircase transient at the detector's pins,
is 15 to 20% above the static unit current and linear from 2 ps to 0.21 of a period with no dead zone, so the loop's
low gain came from the tuning curve: flat below vpreset, steep above it and flat again at the cap, with lock points
up to the cap in bands whose span is shorter than the step to the next band. The model now takes K from the measured
charge, the 16-point tuning curve and the measured vctrl capacitance (212 fF at tt against the 200 fF capacitor).

**pd bench stopped on single time points at the fast corner.** At -40 C and a 4 ps largest step, trapezoidal
integration gave up ("timestep too small") on one time point in one or two of the 24 transients of a run, on a node
that changed from run to run (a bias_gen node, ref_r). In hand runs of the failing transient, changed one thing at a
time, the point sat 6 ps after a clock edge of the bench's sources and moved with that edge; tolerances (reltol,
abstol, vntol, gmin), the iteration limit and the bias generator's sizes and capacitors did not move it, gear passed
it and the whole sweep, and a damping of xmu = 0.45 passed it. In run F, with xmu = 0.45, the fast corner still
stopped on another transient. With a 2 ps largest step at both frequencies (and xmu = 0.45, which every run now uses)
the fast corner ran all 24 points at either wire load (run G). The loop bench
still stops at a 4 ps step at the fast corner and repeats at 3 ps.

**Lock detection sized as a fraction of the period.** The loop run first allowed for the logic's lock detection from
an error of T/64, 12.5 ps at 1.25 GHz, but the detector's window comes from its own delays (about ±11 ps at tt) and
does not widen with the period, so the run at tt and 1.25 GHz locked three cycles before its end. The run now sizes
detection from a fixed 4 ps error, inside the narrowest window that the model measures (-10.9 to +9.1 ps at fast then, -10.7 to +9.5 ps now).

**Settling 22% apart from the model at tt with the lanes on the shared bias.** With the lanes' gates straight on `vbn`
and `vbp` their pole fell to 1.3 and 1.8 GHz at tt, and an edge that sets out as the pump moves `vctrl` saw only about
three quarters of the step: the transistor loop's first response to the phase step was half the model's and its decay
faster (3.13 against 3.83 cycles, loop bench at commit 2527025). The model's plant now carries the lag of `vbn` and
`vbp` behind `vctrl` (the mean of their poles' time constants, measured with the control loads), averaged over each
edge's flight, and its bandwidth comes from the response with the lag. With the lanes behind their filters the lag is
33 ps at tt and the loop bench reads 2.05% (commit faeabe6).

**Idle starving gates in the fitted line stopped ngspice.** The settling run's fitted line first kept the starving
devices of its behavioural cells on `vbn` and `vbp`, idle with their drains on their rails. One device a cell made
ngspice crash on the third transient of the fitted check at tt and 1.25 GHz, and the same gates lumped into one device a
polarity stopped the check's operating point at fast (loop bench at commit 0783781). The fitted cells take their
control through the measured lag of `vbn` and `vbp`, and their gates are left off those nets; the lanes' loads stay.

**Model and transistors part at fast (open).** With the dummy node held, the transistors settle within 1.75% and
4.18% of the model at tt and slow, and within 1.9 to 5.2% at 1.25 GHz in the settling runs, but at fast and 2.5 GHz
the transistor loop settles in 1.80 cycles against the model's 2.45 (CI run of 61b42b3). There the loop locks in band
0 just above `vpreset`, where K rises from 0.21 to 0.29 within 17 mV. The step's 60 ps pulse moves the line by 12.9 ps
against the model's 15.7 ps, the next correction is 0.3 ps against 3.6 ps, and the ones after it run 1.1 to 1.6 times
the model's, so after a long one-sided pulse the pump's charge a cycle departs from the staircase's for a few cycles.

**Loop bandwidth over 1/12 of the reference at fast.** The model took the pump's gain from a line fitted through its
charge table within ±20 ps of zero error. The charge is compressive, so that fit read 14 to 21% under the slope where
the charge crosses zero, where the loop settles, and the pump table was centred on the low K. A period-step run on
transistors at fast, in lock in band 2 at 456.3 ps (0.301 V) with code 8, read a bandwidth of 0.1155 of the reference
for a 6 ps longer period and 0.0847 for the step back (a hand run of the period-step bench on the design of commit
90eea46), against 0.0738 from the fitted K. The model's phase-step comparison had not seen it: a 0.15-period step
settles through errors of tens of picoseconds, where the fit holds. The model now takes K from the slope at the
crossing (0.1105 at that lock point, and 0.1017 of the reference as its largest at fast from the parameters of run
AD), and `scripts/pump_table.py` centres each band's code on the limits' geometric mean, K = 0.156, in place of 0.10
to 0.30. Three designs were tried. First, the pump table alone: codes 8, 7, 6, 5, 4, 3, 3, 3 in place of 11, 9, 8, 6,
5, 5, 4, 4. The model bench read 0.0260 to 0.0684 at fast and 0.0129 to 0.0243 at slow (run AX) and the period-step
run 0.0809 and 0.0512 (run AY). Its sign-off run (commit 8711f24) met every row but the match bench's, which stopped
at tt, where seed 35's staircase still read -0.054 fC at 14.1 ps round its 8 ps estimate, and at fast, where the pump
deck's operating point with code 7 did not converge; at slow its worst static error rose from 11.45 to 15.70 ps.
Second, a 340 fF capacitor with codes 14, 12, 10, 8, 6, 6, 5, 5 (run AZ), to cut K without the pump's current: the
match bench at tt read a worst static error of 12.59 ps and a nominal one of -2.79 ps, against 11.10 and -2.35 ps in
run AV, since the pump's switching term falls as its current rises and cancels the detector's offset only at the
current that the pump was sized for (signoff sim at commit f7a8299). Third, a 270 fF capacitor with the codes of run
AV: the model bench read 0.0288 to 0.0678 at fast and 0.0117 to 0.0241 at slow (run BA), the period-step run 0.0772
and 0.0573 (run BB), and the match bench the figures of run AV, but the pd bench at slow read a first correction of
-0.923 mV at 2.5 GHz with the line 0.97 of a period long, under its 1 mV floor for a correction, where the 200 fF
capacitor reads -1.231 mV (sign-off run of commit 84df4eb, and signoff sim pd at slow by hand on the 200 fF design):
correction_sign failed at slow. A capacitor that keeps 10% over that floor, about 224 fF at most, cuts K by a tenth. A
control device of 8 fins in place of 16 in `ctrl_bias`, with the preset replica scaled alike, cut the model's largest
bandwidth at fast only from 0.1017 to 0.0840 (model bench at fast by hand; 0.0916 at 12 fins), since the lock points'
control current sits in weak inversion. The first design is kept, with the match bench mended: a staircase that misses
zero charge runs again across the zero that its line points to, and each band's pump operating point starts from the
pump's nodes of the bench's own operating-point deck. With the lower codes the pump's switching term grows, so the
nominal static error moves inside ±2 ps (-1.93 and -1.79 ps at tt and fast by hand), while the worst static error over
50 seeds grows to 16.47 and 16.83 ps with the smaller current. Every design cuts K at every corner alike, so the ss,
0.665 V, -40 C crossing, already under 1/100, falls from 0.0102 (the slope at the crossing with the old codes) to
0.0081 (from that crossing's parameters, a hand run of the model bench there at commit 90eea46). A narrower spread of
K over corners would serve both ends, but the spread comes from the pump's unit current following the resistors, the
loop capacitor following the passives and the line's relative slope rising at fast, and no circuit change to it was
tried.

## Benches

**Control loads read at 0.03 V in place of `vpreset`.** The capacitance deck held `vctrl` at its level through 1 Gohm,
and the idle pump's leakage of about 5 nA pulled it to 0.03 V at tt, where the control device is off. The capacitance
was read with the control device off, and the bias poles could not be read at all. The level is held through 100 kohm, which leaves the
capacitance (the imaginary part of the admittance) untouched, and the deck prints and checks its offset (under 1 mV).

**Pump staircase balanced about 4 ps away from the loop.** The staircase drove the detector's feedback pin from a kit
inverter, whose edge (13 ps) is far sharper than the line's output (27.4 ps, 20 to 80%, in the loop run at tt). It now
sends the feedback through copies of the line's last two cells and loads the reference with copies of cells 0 and 1,
and its zero-charge error moved from +1.2 ps to -2.7 ps, against -3.01 ps in the transistor loop (commit 6b81f71).

**Step fit included the start-up.** The settling fit began at the largest deviation, which lay in the start-up from
vpreset before the phase step, and the model's long period came one cycle late. Both fits now start at the cycle that
the step moves, read from the logic's release in the transistor run.

**Tuning curve read across a vctrl step.** With vctrl stepped in one transient, the first edge after a step read up to
2.0 ps off, because the edge ahead of it ran at the old level, and vpreset read last, after the step down from vdd,
came 0.54 ps fast at slow. The curve reads the second edge after each step and takes the levels in rising order.

**pd launch depends on the step at -40 C.** At release phase 0 the enable reaches `line_gate` with the reference edge,
so the latch's resolution sets the launch, which moved from 151.7 ps at a 1 ps step to 158.6 ps at 3 ps and to the
next edge at 4 ps. The pd bench kept a 2 ps step below 0 C (commit f444e5e). It now takes 3 ps there, with a corner
every 3 ps for 60 ps on the release edge, so the step stays fine while the latch resolves; the launch lands at 151.6 ps
against 152.0 ps at 2 ps, and the vctrl steps stay within 0.58 mV (commit ccfb2b8). At tt a 6 ps step stopped on the
bias generator's nodes at the end of pump pulses, so the step stays at 4 ps above 0 C.

**pd bench took about an hour a corner.** The first sweep ran 96 release points at about 37 s of CPU each. Run G kept
24 points at a 2 ps step, 16 to 21 minutes a run with eight jobs on eight cores. The pd bench now takes 12 line delays,
dense near the harmonic ends and near lock, at both frequencies, with the two release phases alternating along the
list, 24 points at 22 to 26 s each (hand runs at commit 0947f4a). A 10 ps step stopped on logic edges at every variant
tried (gear, xmu = 0.3, looser tolerances, more capacitance on `nbias`), so the cost per point is not cut yet.

**pd bench could pass with lost points, and a point at one period failed by its own rule.** The deck counted wrong
signs but never its points. It now writes a record a point, and `pd_post.py` counts a missing or unfinished point as
wrong. Within 10 ps of lock either sign is right and only a runaway is wrong (three steps of one sign, each growing by
0.05 mV, the last over the 5.3 mV that a 10 ps error gives). A first rule flagged a right point at slow, where the first
step is small because the pump starts from its preset.

**Line probe found no edge in the slowest bands.** The loop bench's band choice ran each band for 1.6 periods, and the
slowest bands are later than that. A missing edge within the window now reads as a late line, which is what the search
needs to know.

**pd bench operating points took a third of its iterations.** Every operating point first tried a plain Newton
solution, which failed at every point, before gmin stepping. The deck now skips that pass and factors with KLU; source
stepping alone failed at tt. The bench went from 489 to 339 s of CPU at tt and takes 343 s at slow and 419 s at fast
(commit ccfb2b8), with the same figures.

**pd bench lost its dn operating point at tt.** With ctrl_bias at twice its current on the forced output, the static
dn operating point at 0.15 V failed at tt through gmin stepping, source stepping and the transient start, so the run
logged an error and gave no figure (commit ff1fcc8). The dn current is now read from a dc sweep of the forced output
from 0.5 V down to 0.15 V, each point starting from the one before. Its 0.15 V point reads 67.100 uA, as the lone
operating point did with the former ctrl_bias, and the mismatch stays at -0.09 / +0.10% at tt (commit 474c6d3). At
slow and fast the lone operating points still converge and give the sweep's mismatch to the fourth digit.

**The pump fault went uncaught at tt.** With the pump's up and dn legs swapped, the static up operating point at 0.15 V
failed at tt in the same way, so the fault's pd run gave no figure, and a crash is no catch (run W). The up current
now comes from the same sweep as the dn current. The fault then reads 22 and 26 wrong-sign points at tt, and the
figures without it are unchanged at tt, slow and fast (hand runs at commit 9fca5a0).

**Model bench staircases across levels in one run.** Stepping the held vctrl and the code inside one staircase run
left each row's first cycles up to 0.27 fC off for about 15 cycles, because the pump's internal nodes follow a vctrl
step slowly, and a step at the cycle boundary put its charge into the cycle before. Each level keeps its own run. A
shorter half-code staircase read 0.15 to 0.33 fC off the longer one, since its first cycles set the pump's state, so it
keeps the longer one's order; coarser steps (6 and 8 ps on the line runs, 4 ps on the staircases) moved the tuning
slopes by 2.4% and single cycles' charge by 0.065 fC and were not taken.

**Loop bench's fitted line.** The settling run at 1.25 GHz replaces cells 1 to 13 of the master line. ngspice's
XSPICE delay stopped with a segmentation fault whenever its control followed a free vctrl, and it reads its input at
the time steps, which quantises the delay to the step. The fitted delay is a lossless line of fixed delay and six rc
stages whose conductance follows vctrl, with an inverting output, since 13 cells invert. Current-source ramp stages gave
the deck no operating point, and 50 mV comparators none at the fast corner; they are 150 mV wide. Cells 0, 14 and 15 do
not take exactly 3/16 of the line's delay, so 13/16 of the tuning curve read 6 ps short at tt; the fitted line's miss at
three levels is taken out once and checked again, within 0.5% of the period.

**Pump staircases spent their points between edges.** At a 2 ps largest step a 1.25 GHz staircase took 8722 time
points, nearly all at the cap. At 5 ps it takes 3817 and about half the CPU, and no cycle's charge moved by more than
0.05 fC at tt and slow (hand runs at commit 5a44dbc). At 10 ps ngspice stopped on one time point in the bias
generator (`pcore1`, `nbias`) at slow, and at -40 C it stopped there at 4 and 5 ps, so the fast corner keeps 2 ps and a
stop at 5 ps is repeated at 2 ps. The model bench's window staircases keep 2 ps too: at 5 ps and 2.5 GHz the errors at
the detector's pins strayed by up to 0.6 ps, the late edge read 0.7 ps early at tt, and at slow the edges were not
resolved to 2 ps.

**Settling run's time points set by solver noise.** ngspice's lossless line sets a breakpoint one delay after every
reversal in the slope of its waves, and each breakpoint restarts the step at a tenth. On the quiet fitted line the
solver's noise reversed them every few steps, so at slow the settling run took 369 time points a cycle before the
release and 321 after it, where a 3 ps step needs 267. With reversals under 1 mV/ps ignored (`abs` on the line) the
run took 280 and 278 (loop bench at commit 291aef8), but in the sign-off run of commit 43bfc89 ngspice aborted with a
corrupted heap ("free(): invalid next size") in the slow 1.25 GHz bench's fitted-line check with that setting, so the
line sets its breakpoints as before (commit 986d4bf).


**pd bench's near-lock rule flagged a right correction.** With the pump's dummy node held, the pump delivers its whole
charge, and at fast and 2.5 GHz a line 8 ps late (ratio 1.02) raised vctrl by 5.4, 6.3 and 6.7 mV, of the right sign.
The near-lock rule took three growing steps over 5.3 mV for a runaway, a bound worked out from a 90 uA estimate of the
pump's current, so the point read wrong in both rows (CI run of 61b42b3). The bound is now the step that a 10 ps error
gives at code 15 from the largest charge gain that the model bench measures, with the pump's charge at zero error,
into the smallest vctrl capacitance: 8.0 mV. Every pd run of that CI run reads 0 wrong-sign points under it. With the summed bias generator the pump
runs 16% stronger at fast, and the same point raised vctrl by 5.4, 7.7 and 8.1 mV and read wrong again (pd bench at
commit ce916de). The bound, worked out again from `make cases` at ce91589 (7.96 uA a code at fast and 0.50 V, 0.48 fC
at zero error, 174 fF), is 9.6 mV.

**Fast in-lock run: operating point failed, then its start read too near lock.** With the summed bias generator the
fast 1.25 GHz in-lock deck, `vctrl` held at 0.31 V by `.ic`, found no operating point through gmin and source
stepping (`make loop CORNER=fast FREF=1.25e9` at commit ce916de). Starting guesses for the threshold-referenced core's
three nodes (`.nodeset`, in every loop and in-lock deck) let it converge. The run then read its first error 1.4 ps
from the settling run's lock error after a start 8 ps early, because the transistor line in the loop's top sat 6.6 ps
from the fitted line at that lock level, and its sign was not read. The start is now the fitted line's tolerance and
four times the 2 ps least distance early, 12 ps at 1.25 GHz; the 2 ps rule is unchanged.


**The jitter estimate's kick run stopped the model bench under the loop-capacitor fault.** The fault moves the model's
2.5 GHz lock point at fast from 0.2969 to 0.2963 V, the kicks land 0.1 ps elsewhere, and ngspice gave up on one time
point of the kicked transient at its 2 ps largest step (28.05 ns in; run AJ), so the model bench exited before it
printed its figures and the fault's bandwidth row read as an error, not a catch. The same deck runs through at 1.5 ps
and at 1 ps (hand runs of the stopped deck). The kick run and the unkicked run now take 2, 1.5 and 1 ps in turn, as the
loop bench's runs do, and print the step that they ran at.

**The supply-ripple run took the tt loop bench to 24.8 minutes of CPU.** With `dll_ctrl` in restore on d_cosim, the
run spent 24 cycles before `line_en` and 7.6 minutes of CPU, and the tt 2.5 GHz bench read 24.8 minutes under CI's load
(run AJ). In lock the logic only holds its codes, so the ripple run takes them from dc sources, as the in-lock and
burst runs do, which saves about 1.5 minutes. Tap 4's spread then read 1.066 ps against 1.211 ps with the logic (make
loop at commit ab704d7, both ways). In both runs the master's error still drifted by about 0.6 ps over the five steady
cycles before the ripple; the difference between the two was not traced further.

**The kick run split in two stopped at both halves.** To shorten the model bench's chain, the jitter estimate's kicks
went to two transients at once, in whole groups of cycles, the bias steps in the second. At tt both stopped on one time
point at the 2 ps step (23.85 ns into the first, on dqs_in's falling edge in its first unkicked cycle after the kicks;
17.15 ns into the second, where its bias steps begin), so both ran again at 1.5 ps: the jitter part took 269 s of CPU
against 177 s for the one transient, and read 0.6045 ps against 0.6213 (model bench at tt on the tree after c7d828d,
outside CI). Moving each stop a quarter period off dqs_in's edges and factoring with KLU both stopped at the same times.
The one transient, which ran at 2 ps at every corner in run AL, stays.

**The pump staircases at 0.15 and 0.33 V at 5 ps cost more than at 2 ps.** With the window's edges read from
staircases of their own, the model bench's staircases at levels 0 and 1 were moved from the 2 ps step to the 5 ps one
with a 2 ps fallback, as the staircase at 0.50 V runs. At tt both stopped on one time point at 5 ps and ran again at
2 ps, so the bench took more CPU than with 2 ps alone (model bench at tt on commit b217892 with the change, outside
CI). They keep 2 ps.

**The even last cell stopped the fast settling run, and was reverted.** A dummy cell input on every line's cell 15
(design review N4) brought the slave bench's mismatch-off quarter-tap error from 2.540 to 0.706 ps at tt, 1.163 at
slow and 0.121 at fast, and its worst of 50 samples to 9.447, 8.349 and 9.470 ps (run AN, `.ci/run` in a clean clone
of 21e239e, against 10.695, 10.500 and 12.051 in run AM). It also slowed the edge that cell 15 gives the detector,
which moved the windows (tt -14.84 to +11.13 ps against -12.92 to +13.12, `make cases` at ef9dd9b) and raised the
static phase error at 2.5 GHz to 4.27, 4.04 and 3.14 ps (against 2.77, 1.96 and 1.98). In run AN the fast 1.25 GHz
settling run then stopped on one time point at its 3 ps step, 16.6 ns in, which has no smaller step to fall back to,
so lock_corners read an error and the spec stage ended in ERROR; at 2 ps the same run would take about half as much
CPU again, most of that bench's margin under 25 minutes, and no 2 ps run was tried. The change waits for a settling
run that can't stall (design review N6) and for the detector's reference path to match the slower edge. The pump
staircases at 5 ps and the kick run from 1.5 ps that came with it went too: the kick run also stopped at 1.5 ps at
slow (`make cases` at ef9dd9b).

**The logic bench's step cases compared each side with the other side's window edge.** With the even last cell the
fast window read -10.79 to +9.22 ps, and after the step from 2.0 to 1.6 GHz band 3 reached 615.4 ps at the bottom of
`vctrl`, 9.6 ps short of the period and inside the window. The case expected a loss of lock on the early side, but
the model's loop held lock there for 12,000 reference cycles, as it should: the prediction had compared the early side
with the window's late edge and the late side with its early edge, which the near-even windows had hidden. Each side
now takes its own edge. On the present records every case predicts as before, and the hop fault still fails the bench
(22 checks).

**Match bench's pump share from dc currents read 1.6 to 1.9 times short.** Each seed's share was first taken as the
reset pulse times the change of dn/up in its operating point. In hand runs of the bench at tt while it was written,
the staircases of seeds 1 to 4 read their static error 0.3 to 2.8 ps beyond those estimates, in proportion to the pump
share: the legs' charge a cycle also moves with offsets that no dc current shows (the dummy buffer's and the
switches'), and a charge-equivalent on-time read with one sink offset on purpose (40 ps against a 34 ps reset pulse)
did not close the gap. Every seed's pump now runs a short transient of its own on the nominal detector's outputs, on
its own `nbias`, and the dc figure is printed beside it as the plan's budget takes it.

**Match bench's band references at the nominal lock point.** The nominal die in the bands either side was first read
at the lock point's level and with its fb shift. At fast, band 2's detector transient then read 7.7 ps at the pins,
with a charge slope of 0.051 fC/ps against 0.077 fC/ps at its seeds' levels, and the staircases of the three worst
seeds read 2 to 3.5 ps short of their estimates (hand runs at fast while the bench was written). Every band now
calibrates its own fb shift at the median level of the seeds that lock in it, and the estimates land within 1.5 ps
of the staircases.

**Match bench's detector share left out the cells' bias.** The detector transient held the nominal die's `vbn` and
`vbp`, so fb's edge kept its nominal rate on every seed, while a seed's own `ctrl_bias` moves the cells' current by 10
to 20% and the detector's offset with the edge rate. At tt seed 14 (fixed current -11%) read -8.5 ps estimated against
-11.1 ps on its staircase. A linear sensitivity to `vbn` and `vbp` from 5 mV steps changed sign between tt and fast,
so the detector transient now runs on the seed's own offset of `vbn` and `vbp` from the nominal die's, and the share
it prints includes that edge.

**Match bench's operating points failed on one seed.** At tt, seed 44's deck of every point failed, and so did its dn
point alone from the nominal die's dn operating point, on the bias generator's core, while it converged with no
nodeset. A point that fails from the nodeset is tried once more without one.

**Match bench's pump transient started with the detector unpowered.** The pump's switch drives replayed the nominal
detector's outputs from time 0, where the detector's supply is still ramping and every drive sits at 0 V, so every
switch was on at the operating point and band 2's deck at tt found no operating point. The drives start at their
level once the detector is released.
**The host's boot never ran under d_cosim's `--timing` shim.** To start the loop run one `clk_div4` cycle before the
search releases the preset, the host runs `dll_ctrl` on a clock of its own in Verilog time, built
with `--timing`. In a small deck of the logic alone its outputs came up 16 ps in and the preset fell on the first clock
rise, but in the loop deck no output ever changed. A copy of ngspice 45's `verilator_shim.cpp` that logged each step
showed every step's Verilog target at 0 (60 fs of SPICE time read as target 0 in the loop deck, 80 fs as 80 in the small
one): `Cosim_setup` holds the model's `VerilatedContext` in a `std::unique_ptr` that frees it on return, and the timing
step reads the time precision from that freed memory, which the loop deck's later allocations overwrite. The loop bench
builds the logic from a copy of the shim that keeps the context for the model's life (one line; the build refuses if
ngspice's text moves), and with it the boot's outputs come up at 17.8 ps in the loop deck at tt. Ending the boot sooner
was tried first, on the guess that a rejected time step lost its outputs: Verilator takes no unit under 1 fs, and boots
ending at 0.12, 1.2 and 12 ps all failed alike, which ruled the guess out.

**The loop runs at 2.5 GHz failed in CI with the logic's outputs low.** The first CI run after the loop run's new start
(commit 2038b39, 2781 s, signoff failed on spec) gave no value from the 2.5 GHz loop bench at any of the three corners;
the part of its output on record shows the tt run stopped with line_en and preset_en never rising. signoff points
ngspice at its own .spiceinit through SPICE_USERINIT_DIR, and under it the run of vlnggen's script did not take the
logic folder's .spiceinit, which puts the patched shim on vlnggen's sourcepath, so the library was compiled from
ngspice's own shim (builds of the old code by hand: the stock shim with SPICE_USERINIT_DIR on a folder holding any
.spiceinit, the patched one with it unset or on an empty folder; a deck run in its own folder read that folder's file
either way), whose freed context
stops the boot (the note above). Runs by hand and make loop read the folder's .spiceinit and passed. The build now
hands vlnggen its folder as SPICE_USERINIT_DIR, refuses a library whose build log does not compile the patched shim,
and a unit test builds the logic under a user init folder like signoff's. Under `signoff sim` at tt and 2.5 GHz in a
clean clone, the loop run then locked with a static phase error of -2.765 ps and the model's agreement at 15.21%, as
in the runs by hand (13.7 CPU-minutes).

**The slow 2.5 GHz loop run had no logic.** The next CI run (commit 704c776, 45.7 minutes, signoff failed on spec) ran
every loop run but one: at slow the search keeps band 0, and the host's `32'(band) < SEARCH_BAND` is then an unsigned
test against 0, which Verilator's lint reports and vlnggen's build stops on, so no library was built. The host compares
the band as a signed int, and the unit test builds the logic for bands 0 and 7 under signoff's init folder.
