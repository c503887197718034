# SituTune

SituTune is a self-calibrating continuous-time Gm-C biquad on SKY130, for the receive path of an
optical-transceiver controller. It serves as anti-alias and channel filter for the module's
low-rate management channel. Its bandpass centre frequency is set to 20 MHz within 4% by a
start-up calibration, over 1.62 to 1.98 V and −40 to 85 °C, and its Q is set apart from f0 by a
shadow amplifier.

The core is a fully differential current conveyor cascaded transconductance amplifier
(FD-CCCTA) with grounded 1 pF MIM capacitors. A summing follower (FD-CCII) forms the highpass
voltage from the input and the filter states, two degenerated transconductors integrate it into
bandpass and lowpass, and a shadow transconductor feeds the bandpass back with gain A = gm·R to
set Q = 1/(2 − A). The shadow filter follows D. Singh and S. K. Paul, "Mixed-mode Universal
Filter Using FD-CCCTA and its Extension as Shadow Filter", Informacije MIDEM, vol. 52, no. 4,
2022, section 3.2.1.

At enable the logic raises A until the loop oscillates at f0, counts the oscillation against the
20 MHz reference over 128 cycles, and runs a seven-step successive-approximation search over
the transconductors' bias current. Then filter mode is restored.

## Block diagram

```
 inp/inn ---[cal switches]--Y1-+                          +--> hpp/hpn --> limiter --> osc
    lp ------------------Y2-+  fdccii                     |
    bp ------------------Y3-+  X = Y1 - Y2 - 2 Y3 + Y4 ---+--> ota --> bp (1 pF) --> ota --> lp (1 pF)
     d ------------------Y4-+                                     |
                                                                  +--> shadow: d = A bp
                                                                       A = afilt (filter), 3 afilt (cal)
 code[6:0] --> drivers --> dac --> ntune --> ota, ota
 ibias 10 uA --> bias --> nbias, pbias, vcm;  nbias --> shadow and its gain servo
 clk, en --> situtune_cal (SystemVerilog) --> code, cal, kick, done, err
```

## Results

Every figure below comes from one `signoff run signoff/situtune.toml` inside `.ci/run` on a clean
clone of commit 12f5c0c (CI=true, an empty HOME, 8 cores), over the four corners: tt (1.8 V,
27 °C), ss_hot (1.62 V, 85 °C, high R and C), ss_cold (1.62 V, −40 °C, high R and C) and ff_cold
(1.98 V, −40 °C, low R and C). The `.ci/run`s of commits f57b837 and c1e509c, before the logic
lost the count register that only its testbenches read and before the host inputs of the whole,
cal and decide benches went through kit buffers, gave the same rows except the logic's slack
(0.19 and 0.156 ns). Every block is
simulated from its extracted layout (C only), and the loads between the core's leaves come from
the extraction of the drawn core, so signoff marks no figure "on the schematic". The verdict is SIGNOFF OPEN: 24 of the 25 rows are met, and
osc_offset is listed in signoff/pending. The worst corner is named. The datasheet
(doc/datasheet.md) is generated from the same run by tcl/datasheet.tcl. It opens with the status
and limitations drawn from the run's verdict line and signoff/pending, gives the operating
conditions (reference clock and its tolerance, ibias and its compliance, input common mode, output
load), the calibration interface with a timing diagram of the whole bench at tt, and minimum,
typical and maximum of every figure with what ran for it: the passband gains, the output swing at
1% THD, the supply current in filter and calibration mode, f0 with temperature after calibration,
the model's Q beside the transistors', the noise and the dynamic range, and the plots.

| Row | Limit | Figure | Worst at | Bench |
|---|---|---|---|---|
| f0 after calibration | 19.2 to 20.8 MHz | 19.43 to 20.15 MHz | ff_cold | whole: transistors with the logic |
| f0 at the reset code (uncalibrated spread) | reported | 12.24 to 20.5 MHz | ss_hot, ff_cold | whole |
| Bandpass Q after calibration | 0.8 to 1.2 | 0.950 to 1.076 | ss_hot | whole |
| Final search decision from the model's code | correct | correct at every corner | | decide: transistors with the logic |
| Calibration time, en to done | at most 60 us | 55.4 us | | cal: model with the logic |
| Model bandpass f0 against the transistors, code 64 | within 3% | 0.02 to 1.11% | ff_cold | model |
| Lowpass THD, 100 mVpp at 2 MHz | at most 2% | 0.13% | ff_cold | thd |
| Supply current, filter mode | at most 1.2 mA | 1.06 mA | tt | idd |
| Supply current, calibration mode, logic excluded | reported | 1.043 to 1.185 mA | ss_hot | whole |
| Common-mode loop phase margin | at least 50° | 77.5° | ff_cold | loops |
| Other loops' phase margin | at least 45° | 48.2° | ff_cold | loops |
| Power-up settling, worst of six start orders | at most 5 us | 3.08 us | ss_cold | startup |
| Calibration-mode oscillation start | at most 2 us | 0.31 us | ss_cold | osc |
| Count error after the 64 to 32 and 64 to 96 code steps | within ±1 count | −0.048 to 0.038 | tt | step |
| Oscillation offset from the bandpass f0 at the trimmed code | −13.32 to −11.32% | −13.45 to −11.31%, unmet | ss_hot, ff_cold | osc |
| limiter: osc edges a period and duty cycle, 0.5 to 2 times the least amplitude | 2, and 45 to 55% | 2, and 47.0 to 54.3% | ss_hot | limiter_duty |
| limiter: supply current in filter mode | at most 1 uA | 1.2 nA | ss_hot | limiter_duty |
| Q of every mismatch sample, at its calibrated code | 0.8 to 1.2 | 0.86 to 1.09 | tt | spread |
| Calibration-mode A of every mismatch sample | at least 2.2 | 2.51 | tt | spread |
| f0 sigma over mean at the calibrated code, 10 mismatch samples (stretch) | at most 1% | 0.81% | tt | spread |
| Shadow gain sigma over mean, filter and calibration mode (stretch) | at most 2% | 4.6% and 5.0%, unmet | tt | spread |
| Logic bench: wrong final codes or err over 39 model frequencies | 0 | 0 | | sweep: model with the logic |
| Unknown outputs after reset | 0 | 0 | | reset: Icarus |
| Logic routing and design-rule violations | 0 | 0 | | flow: OpenROAD on sky130hd |
| Logic setup and hold slack, slow and fast corners, 5% derate | at least 0 | 0.175 and 0.154 ns | | flow |

The same `.ci/run` runs signoff/crossings.toml, the whole, osc and limiter benches at the two
crossings where calibration once failed. At ss, 1.62 V, 85 °C with low R and C the filter
calibrates to code 51, 20.18 MHz and Q 1.093; at ff, 1.98 V, 85 °C with high R and C to code 102,
19.95 MHz and Q 0.980. Its osc_offset row misses at the first (−13.89%) and its limiter_duty row
at the second (55.8% at half the least amplitude); both are listed in signoff/pending. `make
crossings` (doc/runs/crossings.md, commit 671e340, with the dac, bias and limiter on their
schematics and estimated wire loads in the core) calibrated all sixteen combinations of process,
R and C, supply and temperature to 19.37 to 20.31 MHz with Q 0.94 to 1.10. It was not run again
on the drawn IP.

The calibration at tt ends on code 55 in 55.4 us from en, with the seven windows counting 235,
183, 212, 224, 218, 221 and 223 half-periods against a target of 223. The oscillation runs
11.31% (ff_cold) to 13.45% (ss_hot) under the bandpass f0 at the trimmed code; its split is in
Calibration over the range below. The extraction of the core's wiring moved the typical offset
by 0.05% (−12.27% against −12.32% on the estimated loads) and Q at tt stays 1.002, so afilt (1.13)
and the target (223) were not trimmed again.

Each mismatch sample is calibrated as the logic does it: the seven-step search runs on short
calibration-mode transistor runs, each count taken from the oscillation's frequency. Over the 10
samples the calibrated f0 spans 19.69 to 20.15 MHz, a sigma of 0.81% (0.54% with the estimated
wire loads and the dac, bias and limiter on their schematics, CI run of commit 2e07e82). The
samples' offsets spread with a sigma of 0.62%, and the uncalibrated f0 with 4.3% (1.9% then),
which the calibration takes up. The source of the rise was not separated.

The final search decision is judged against the settled transistor count at the trial code,
with a dead band of one count either side of the target, and the logic's bit was right at every
corner. 1% lowpass THD at 2 MHz takes 252 to 373 mVpp of differential input, and the dynamic
range is 42.8 to 43.4 dB (thd bench, extracted core).

The benches of this configuration took 243 CPU minutes in that run (doc/runs/cpu_time.md), 114
of them in the whole bench, and the crossings' configuration about 48 more; the whole `.ci/run`
took 65 minutes on 8 cores and 310 CPU minutes, over the 150 CPU minutes that CI aims at. The
`.ci/run` of commit 9e7cd01, whose circuits and benches are the same but for the loops bench's
grouping of its margins, gave the same figures in 80 minutes and 349 CPU minutes. Rows not met and parts over
their budgets are listed in signoff/pending. In that run 39 decks of 20 of the 50 bench runs (most at
ss_cold and ff_cold) fell back to a transient operating point, as each bench's log reports; 30
of those states were solved again by Newton from the state reached, and the level check of
bench::ngspice, which fails a deck whose DC levels are off the working state, failed none.

## Model

model/situtune_biquad.va is a continuous-time Verilog-A model in differential quantities, and
`make model` compiles it with OpenVAF for ngspice. Two integrators gm(code)/C carry their output
conductance. The follower sums the input, the two states and d with its measured gains and its
lag as one pole. The shadow gives d = A·v_lim·tanh(bp/v_lim) through the d pole, with A per mode.
The limiter squares hp at its measured threshold. gm follows the input device from weak to strong
inversion and then its degeneration, gm = g1/(1 + g1·rs) with g1 = g_unit·N·2/(1 + sqrt(1 + 4N/n_spec))
and N the DAC's units.

Its parameters come at each corner from block runs on the leaves that the run simulates (extracted
where drawn): the ota's gm at codes 0, 24, 64 and 127 and its output admittance, the follower's
gains and pole, the shadow's A in both modes, its pole and the pair's limit, the limiter's
threshold, and every node capacitance as the sum of the admittances of the blocks on that node
plus the extracted wire loads of spice/core_wires.spice, with each pair's coupling counted twice.
The model's own terms put its oscillation near 0.985 of its bandpass f0, where the transistors run
near 0.88, so one factor k_osc on the integrators in calibration mode is fitted to a 1.5 us
calibration-mode transistor run, within half a code step. Each bench makes its own fit. The model
bench fits k_osc at code 64, where it compares the bandpass, and prints every fitted parameter
beside the f0 error. The cal and decide benches fit it at the code where the model crosses the
count target, starting from k_osc = 0.96 and fitting again where the fitted model crosses more
than a code away, in at most three transistor runs.

## Calibration

A rising edge of en raises cal. The shadow gain goes from afilt to 3·afilt, the half-unit DAC
cell turns off, the input is switched to vcm, the limiter is powered and a kick starts the
oscillation. After a 40-cycle start, each of the seven steps sets its trial bit (64 first), kicks
the loop once more, waits 16 cycles and counts both edges of osc over 128 reference cycles. A
count above the target clears the bit. Then cal falls, the half-unit cell turns on and done
rises, 1106 cycles (55.3 us) after cal.

| Parameter | Value | Reason |
|---|---|---|
| Target | 223 half-periods | 256 at 20 MHz, times 0.872, the middle of the oscillation's offsets from the bandpass f0 at the four corners and the two crossings of signoff/crossings.toml (−11.45 to −14.07%, osc bench with estimated wire loads between the leaves). With every block and the core's wiring extracted they are −11.31 to −13.89% (CI run of commit f57b837), whose middle moved 0.16%, under half a count, so the target was kept |
| afilt | 1.13 | Q = 1.00 at tt (0.995 in the osc bench's AC trim), taking up the follower's and the d node's lags and the replica's tracking |
| Reset code | 30 | 15.7 MHz at tt with every block extracted |
| err | a count under half the target, or a search ending at code 0 or 127 | |
| en low before done | aborts, restores the code held before the edge, done stays low | |

## Calibration over the range

The calibration holds only as well as the offset between the oscillation and the bandpass f0
stays where the target puts it. `make offset` splits that offset one cause at a time on
diagnosis copies of the core (an ideal summer for the follower, an ideal copy of the shadow's
gain on the follower's d inputs), at tt and at the two crossings of signoff/crossings.toml
(doc/runs/offset.md). With this tree the follower's lag takes 5.2 to 6.0% off, the d path's lag
1.0 to 1.1%, the integrators' excess phase and output conductance 2.6 to 2.9%, and the large
signal 1.7 to 3.5%. Note that the follower's lag moves the oscillation, not the peak: an ideal
follower moves the peak by 0.5 to 1.7% and the calibration loop by 5.6 to 7.2%.

Before this design the large signal took 3.1 to 7.4% and made nearly all of the spread, because
the integrators compress at the oscillation's amplitude (94 to 112 mV peak on bp). With an ideal
follower the oscillation grew 1.5 times, so the follower's d pair was limiting it as much as the
shadow pair. The d pair now runs on one nbias unit, half the other pairs' tail, and is six units
a side so that its gm matches the feedback pair's. Its tail sets where the loop limits, and the
oscillation settles at 33 to 69 mV on bp over the four corners and the two crossings. A
cross-quad on d carries the d pair's second nbias unit into the fold as common-mode current only,
so the fold and its cmfb keep their balance.

| Corner | tt | ss_hot | ss_cold | ff_cold | ss, low R and C, 1.62 V, 85 °C | ff, high R and C, 1.98 V, 85 °C |
|---|---|---|---|---|---|---|
| Offset before (%) | −14.77 | | −12.77 | −15.42 | −18.12 | −13.45 |
| Offset now (%) | −12.27 | −13.45 | −11.58 | −11.31 | −13.89 | −12.66 |
| Follower lag in the filter (degrees) | 7.0 | 9.5 | 7.1 | 5.0 | 8.4 | 8.0 |
| bp peak at the trimmed code (mV) | 51 | 64 | 38 | 37 | 64 | 53 |

The offsets and lags now are the osc benches of the CI run of commit f57b837 (every block and the
core's wiring extracted); those before are the offset bench on the tree before the d-pair change
at tt and the crossings and the CI run of commit 0310866 at ss_cold and ff_cold. The four corners
lie within 1.18% of tt, and the crossing at ss with low R and C 1.62% under it, so row osc_offset
stays open (signoff/pending). The calibration takes it up: both crossings of signoff/crossings.toml
calibrate within 4%.

The limiter's kit inverter on the comparator's output could not switch at ff, 1.98 V, 85 °C with
high R and C, where that output fell only to 1.02 V, so osc stayed at vdd and every window counted
nothing. A common-source pfet with a switched 10 uA sink from nbias now drives the output
inverter. The limiter_duty bench drives hp through the follower's fitted output impedance at 0.5
to 2 times the least oscillation amplitude, at 5 and 32 MHz. It gives two edges a period and a
duty cycle of 47.0 to 54.3% at the four corners. At ff, 1.98 V, 85 °C with high R and C the duty
reaches 55.8% at half the least amplitude, against the row's 55%, from a threshold of about
2.7 mV at hp, and that row stays open. Both edges are counted, so the duty moves no count.

## Q apart from f0

The shadow gain sets Q without the integrators. A gain servo holds A = gm·R_T: a DC replica of
the shadow pair (one long device a side at the pair's current per W/L) drives four triode
segments of R_T in series, and an error amplifier sets the shared triode gate so that the
replica's response to a 21 mV step equals 4·afilt times the step. The shadow is biased from
nbias, so A, and with it Q, stays the same over the code range. On the schematic at tt the
filter-mode A spread with a sigma of 2.1% over 10 mismatch samples before the servo's tails were doubled (4.4% on the extracted shadow in the CI run above, over the 2% budget), and Q over the four corners
at codes 0, 30 and 127 stays within 0.96 to 1.04 (runs of a development bench, not committed).

The record below, from `make technique` on the schematic at tt and code 30 of an earlier tree
(before the follower's d pair changed), sets the servo to afilt of 0.54, 1.08 and 1.22
(doc/runs/technique.md). Q goes from 0.71 to 1.01 and 1.13 while f0 moves from 19.9 to 19.2 and
19.1 MHz, because the follower's lag couples the damping path into the loop's phase. The bench
now sets 0.565, 1.13 and 1.22 around the present trim, and has not been run again. The drawn
layout holds afilt at 1.13.

![Bandpass at three settings of the shadow gain](doc/plots/technique.png)

## Layout

Every analog block is drawn, each leaf by one Magic script under layout/ from the kit's device
generators: ota, cmfb and cmfb_hp (one script), fdccii, shadow, the capacitor array, dac, bias
and limiter, and the kit-cell drivers between the logic and the analog blocks as one leaf of the
kit's standard cells. The scripts take their shapes, vias, labels, tracks and generated devices from
layout/draw.tcl, and the follower and the shadow share their rows of devices over hand-listed
channels in layout/rows.tcl. Each leaf has its own configuration of kind analog in signoff/,
with zero DRC errors in Magic and KLayout, an LVS match and one row on the block alone, and the
filter's configuration simulates its extracted netlist (C only).

| Leaf | Area (um2) | Wiring (fF) | Own row |
|---|---|---|---|
| ota | 1168 | 137 | gm at code 30, 110 to 195 uS |
| cmfb | 3334 | 136 | common-mode sense gain |
| cmfb_hp | 1056 | 91 | common-mode sense gain |
| fdccii | 9064 | 774 | follower lag at 20 MHz, at most 11 degrees |
| shadow | 45662 | 2654 | filter-mode gain at 1 MHz, 0.80 to 0.95, and the servo gate off its rails |
| capacitors | 6635 | 360 | capacitance and bp/lp mismatch |
| dac | 11078 | 1070 | output current at codes 0, 64 and 127 against its straight line, within 9% |
| bias | 16395 | 1124 | vcm within 5 mV of 12/19 of vdd, nbias and pbias copies |
| limiter | 1192 | 116 | two osc edges a period, duty cycle 45 to 55%, off current |
| drivers | 101 | 29 | edges and delays of a code driver and of calb into their gate loads |

The core's top level (layout/core.tcl) places the filter's leaves in two rows about a channel of
metal4 tracks: the input switches, the follower and the shadow above, the cmfb of hp, both
integrators with their cmfb and the capacitor array below, upside down so that both rows face
the channel. Each port reaches its track by a hand-written metal3 stub or column. In the channel
the pairs run side by side over equal lengths, inp and y1 one track apart and hp, bp, lp and d two,
with vss shields between the groups. Their stubs are not matched: those of dp and dn leave the
shadow 2.4 um apart. signoff/core.toml checks its DRC and LVS against spice/core.spice and the bandpass Q of
the drawn core. The loads between the leaves come from the core's hierarchical extraction:
`make wires` writes spice/core_wires.spice with tcl/core_wires.tcl, signoff/core.toml checks that
the committed file equals the one built from the layout, and the benches place its capacitors in
the core. The core is 153870 um2, of which the leaves take about 71400. The row of the shadow is 307 um
tall, and the space over the shorter leaves of both rows is left empty.

![core](doc/plots/core.png)

![ota](doc/plots/ota.png) ![cmfb](doc/plots/cmfb.png) ![fdccii](doc/plots/fdccii.png)
![capacitors](doc/plots/capacitors.png) ![shadow](doc/plots/shadow.png) ![dac](doc/plots/dac.png)
![bias](doc/plots/bias.png) ![limiter](doc/plots/limiter.png)

## Commands

| Command | What it does |
|---|---|
| `make` | Builds the logic's co-simulation library, the layout and the model, and runs the main job: the whole circuit at the typical corner, transistors with the logic, calibrating and then filtering. It prints the final code, f0 and Q. |
| `make check` | The tests: `signoff run` on every configuration in signoff/, the measurement-script tests, the logic testbench, and the list in signoff/pending. |
| `make layout` | Draws the leaves and the core's top level with Magic into build/layout, and extracts the wire loads between the core's leaves. |
| `make wires` | Copies those wire loads to spice/core_wires.spice, which is committed. |
| `make layout-plots` | Renders the layout pictures under doc/plots with KLayout. |
| `make model` | Compiles the Verilog-A model with OpenVAF into build/model. |
| `make flow` | Runs the logic through the OpenROAD flow into build/flow, as the flow bench does. |
| `make datasheet RUN=folder RUN_NAME="words"` | Writes doc/datasheet.md and its plots from a signoff run's folder. |

Recorded runs, each writing a short record under doc/runs/: `make range` (f0 at codes 0 and 127
at every corner), `make headroom` (Vds − Vdsat at ss_cold and 1.62 V, on the schematic, because
its device classes go by the names that extraction drops), `make technique` (the bandpass at
three settings of A, with its plot), `make crossings` (each drawn leaf's bench at four crossings
of the ranges, and the filter's whole, osc, startup and limiter_duty benches at all sixteen
combinations of process, R and C, supply and temperature, with a table of the calibrated f0 and
Q at each; about 6 CPU hours, eight runs at once), `make offset` (the offset's split at tt and at
the two crossings of signoff/crossings.toml), `make logic-stuck` (a calibration with osc held
low).

## Tools

The project needs ngspice 45 with XSPICE d_cosim and OSDI, OpenVAF for the model, Verilator,
Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`) for the logic's flow,
Tcl 8.6 with tcllib, Magic for the layout, KLayout's Python module (`$PYTHON_EXE`) for the layout
pictures, the SKY130 kit under `$PDK_ROOT`, gnuplot for the plots, and the sign-off command
`signoff`. `signoff run`
ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is on the list in signoff/pending, which `make check` prints.

## Repository

| Path | Contents |
|---|---|
| spice/ | One subcircuit a file: bias, dac, cmfb, cmfb_hp, capacitors, ota, fdccii, shadow, limiter, drivers (the leaf blocks), core and situtune (the levels above), the core's extracted wire loads (core_wires.spice, generated), logic (the d_cosim wrapper) |
| layout/ | One Magic script a drawn leaf, the core's top level, and the shared drawing steps (draw.tcl, rows.tcl) |
| rtl/ | The calibration state machine and its co-simulation wrapper |
| model/ | The Verilog-A model of the biquad |
| flow/ | The logic's OpenROAD flow: its configuration, constraints and run script |
| benches/ | The command benches that signoff runs, in Tcl, each drawn leaf's deck and the limiter's deck |
| tcl/ | Deck writing, the measurement procedures, the model's runs with the logic, the datasheet generator and the layout pictures |
| signoff/ | The filter's configuration, the crossings' configuration (signoff/crossings.toml), each drawn leaf's, the locked limits and the pending list |
| tests/ | Tests of the measurement code and the logic testbenches |
| doc/ | Datasheet, design review, design failures, recorded runs |
