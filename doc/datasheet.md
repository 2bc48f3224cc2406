# subtap datasheet

subtap is a master-slave DLL for the read-strobe path of an HBM-class PHY on ASAP7 (low-threshold FinFET models,
0.7 V ±5%, -40 to 125 °C). A master line of 16 inverting current-starved cells is locked to one period of the strobe
clock, from 1.25 to 2.5 GHz, and four slave lanes copy its cells and control so that tap 4 of each lane places the
strobe a quarter cycle late. Figures marked "transistors" come from the hand-written schematic netlists in ngspice with
the kit's BSIM-CMG models and the stated wire loads; no layout is drawn on ASAP7. Figures marked "model" come from the
phase-domain model, whose parameters are measured on the same netlists at the same corner. Each figure names its run;
the runs are listed at the end.

## Operation

The reference clock enters `clk_buffer`, which drives the master line through `line_gate`, the detector's reference
input through a copy of the gate held open, and the divider. The master line's cells draw a fixed current from the bias
generator plus a control current set by `vctrl` and capped by a tail device, so a band spans about 1.35:1 over the whole
control range. The three-flop detector compares the line's output with the next reference edge and drives the charge
pump into the loop capacitor; a late line raises `vctrl` and speeds the line up. The detector's reference copy of the
gate drives copies of the line's first two cells, and the line's input drives a copy of the detector's input stage, so
the two edges that the detector compares leave equal loads.

`dll_ctrl` runs on `clk_div4`, which the TSPC divider makes from the falling reference edge, so that its rising edge
comes about half a period after the reference edge that moves the detector's flags. After reset it holds the pump in
preset and the detector in reset for 32 cycles, then searches the band: from band 0, with `vctrl` preset to `vpreset`
(a replica point at 0.08 of the fixed current), it resets the detector, waits 4 cycles and takes 8 samples of `early`,
and steps to a slower band while a majority of them are early. It keeps the first band that is not early, except that
band 0 is kept only when band 1 is not early either, because a line shorter than half a period also reads not early.
The loop then runs, and `locked` is set after 16 consecutive samples inside the detector's window. After 32 consecutive
samples outside the window on one side the logic hops one band toward that side, presets `vctrl` and repeats the
search's test. A lock time-out of 208 cycles raises `cal_fail`.

Each slave lane takes its own strobe on `dqs_in`, through `dqs_buffer`, into a line of the same cells biased from its
own `ctrl_bias` on the shared `vctrl` and band code. A 16:1 transmission-gate mux selects the tap, restores the polarity
of odd taps, and drives `strobe_buffer` into the 20 fF strobe load. A tap code may change only while the lane's strobe
is idle.

```
ref_in -> clk_buffer -+-> line_gate -> master line (16 x delay_cell) -> phase_detector <- line_gate copy (+ cell copies)
                      |                 ^ vbn, vbp                     | up, dn     | early, in_window, late
                      |             ctrl_bias <- vctrl <- charge_pump + loop_cap      v
                      +-> div4_tspc (falling edge) -> clk_div4 -> dll_ctrl -> band, pump code, preset_en, line_en, taps
dqs_in[k] -> dqs_buffer -> lane k line (16 x delay_cell) -> tap_mux -> strobe_buffer -> dqs_out[k] (20 fF)
bias_gen (beta multiplier, start-up) -> nbias: cells' fixed current, pump unit current, preset_replica -> vpreset
```

## Ports of dll_ctrl

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | `clk_div4`, 313 to 625 MHz |
| rst_n | in | 1 | asynchronous reset, released on a clock edge |
| early, in_window, late | in | 1 each | detector flags, sampled together and synchronised by two flops |
| reg_addr, reg_wdata, reg_we | in | 3, 16, 1 | register write port, synchronous to `clk` |
| reg_rdata | out | 16 | register read data, one cycle after the address |
| band | out | 3 | band code to every line's `band_decoder` |
| pump_code | out | 4 | the pump code of the band in use |
| preset_en | out | 1 | high: `vctrl` held at `vpreset`, pump legs off |
| line_en | out | 1 | low: detector held in reset, master line input gated low |
| tap_sel | out | 16 | four 4-bit lane tap codes, lane 0 lowest |
| locked, cal_fail | out | 1 each | status |

## Registers

| address | register | reset | contents |
|---|---|---|---|
| 0 | CTRL | 0x0001 | enable [0], restart [1], restore [2] (start the loop at BAND with no search or wait), hold loop [3]; restart and restore read 0 |
| 1 | BAND | 0 | band for restore; reads the band in use |
| 2 | STATUS | 0 | locked [0], loss of lock [1] (sticky, write 1 to clear), cal_fail [2], band [5:3], search state [8:6] |
| 3 | TAP | 0x4444 | four 4-bit tap codes, lane 0 lowest |
| 4 | PUMP_LO | 0x789B | pump codes of bands 0 to 3, band 0 lowest (reset 11, 9, 8, 7) |
| 5 | PUMP_HI | 0x4556 | pump codes of bands 4 to 7 (reset 6, 5, 5, 4) |

The search state reads 0 in the reset wait, 1 while disabled, 2 detector reset, 3 settle, 4 sample, 5 restore start,
6 loop and 7 fail.

## Blocks

| block | function | transistors |
|---|---|---|
| bias_gen | cascoded beta multiplier with start-up, 5 µA units on `nbias` | 14 |
| ctrl_bias | fixed plus capped control current to `vbn` and `vbp`, one a line | 6 |
| preset_replica | `vpreset` at 0.08 of the fixed current, master only | 5 |
| delay_cell | starved inverter, three switched band loads, tap buffer | 12 |
| band_decoder | band code to true and complement load enables, one a line | 12 |
| line_gate | enable latch transparent while the input is low, and the gate | 24 |
| clk_buffer | reference fan-out to master, detector path and divider (one stage more) | 14 |
| dqs_buffer | a lane's input buffer, a copy of the master branch | 4 |
| detector_input | copy of the detector's input stage, the load that matches the reference copy | 6 |
| phase_detector | three-flop detector (kit DFFASRHQNx1) with reset delay, early flag, window samplers | 128 and 3 flops |
| charge_pump | binary legs with steering dummies, replica amplifier, preset switch | 122 |
| loop_cap | 200 fF | 0 |
| div4_tspc | two TSPC divide-by-two stages | 22 |
| tap_mux | 16:1 tree with polarity restore | 78 |
| strobe_buffer | two-stage buffer into 20 fF | 4 |

RESULTS_PLACEHOLDER
