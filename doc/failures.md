# Design failures

Each entry is a failure seen in simulation or in the layout checks, its cause and the fix. The
netlist behind each entry is as follows.

- Entries that name no netlist under the blocks' headings, the first two under Calibration and
  those under Benches up to the one on the extracted leaves' run time came from schematic runs,
  made before any leaf was drawn. The limiter's entries are schematic runs too, because the
  limiter was drawn after them.
- Later entries name their netlist where a figure depends on it: the schematic, the extracted
  leaves or the extracted core. The later bench and model entries on run time, convergence and
  measurement ran on the filter as it was configured then, with its drawn leaves extracted.
  One entry does not record its netlist, and says so.
- The Layout entries come from extraction, DRC and LVS, and the Logic entries from the RTL and
  its co-simulation.

## Summing follower (fdccii)

- **Gain of 0.006 at ss_cold.** The input PMOS switch had its gate on inp, so only the NMOS conducted, and that is off at ss_cold. The gate now goes to cal.
- **hp common-mode loop with 15 to 30 degrees of margin.** The controlled share of the folding sources put 0.4 pF on ctrl, a pole near 23 MHz under a 100 MHz crossover. The fast share is now 1.2 uA, and a 10 uA slow share is fed through 1 MOhm, for 94 degrees or more.
- **hp common mode 60 to 90 mV low.** The fixed folding current came from pbias and did not track the nbias tails over corners. It is now mirrored from nbias with the master under a copy of the cascode, so both see the same drop.
- **vcasc at 0.07 V.** A narrow lvt diode (W = 0.5) has a large narrow-width threshold. It is now W = 5, L = 2.
- **12 dB of closed-loop peaking near 340 MHz.** The folding pole and the x pole sat at the loop crossover. The cascode branch current was doubled, the folding sources and OTA inputs were shortened, and 9 fF bridges oa and ob. Peaking is under 0.9 dB, at about 5 degrees of lag at 20 MHz.
- **No tail headroom at ss_cold.** Regular-threshold pairs need about 0.9 V of Vgs there. The input pairs of fdccii, ota and cmfb are nfet_01v8_lvt.

## Transconductors (ota, cmfb)

- **f0 of 14.6 MHz at typical.** The W = 10 pair gave 120 uS. The pair is now W = 13, L = 0.5 with 4.1 kOhm between the sources (gm·Rs = 0.47).
- **Folding sinks at L = 2 carried 25 uA instead of 20.** The nbias reference is L = 1, so the sinks stay at L = 1.
- **OTA common-mode loop crossing near 50 MHz.** Fully controlled loads put too much gate on ctrl. Three quarters of each load now come from an ntune replica and one quarter from ctrl, for more than 80 degrees.

## Shadow transconductor

- **Servo latched at a rail.** With R_T off, the replica outputs had no defined common mode and the loop had two stable states. 16 kOhm of poly from each d to vcm, and the same ratio on the replica, hold the common mode.
- **Servo amplifier 5% static error.** Its input pair was in triode, because the PMOS diode loads needed 1.3 V of Vsg. The loads were widened and the output folded through an NMOS mirror.
- **A of 1.47 with the replica on target.** Multi-finger devices at L = 0.15 do not match repeated single fingers (W = 30, nf = 10 carries 1.7 times ten W = 3 devices). Pairs, loads, tails and triode segments are groups of one unit device.
- **A replica at L = 1 tracked the L = 0.15 pair only within 0.83 to 1.08.** The replica uses the main pair's unit.
- **A 50 mV step split the replica current 2:1.** The chord gain was far below the slope, so the step is 21 mV.
- **Triode width scaled the wrong way with afilt.** It now scales as 1/afilt.
- **A 12 to 18% high at ss_cold.** d sat 17 mV below vcm, because the short loads ran at a different Vsd from their diode, and the multi-finger tails carried 5% more. A load-bias loop now holds a copy of the d path at vcm, and the tails are unit groups.
- **A 5% low at N = 14.** The main d had 12 load units for 5 triode segments and the replica 1 for 1, so output conductance loaded the main more. Each replica side has an idle branch and a second load.
- **Load-bias loop unstable.** The mirror and output poles were close. A low-gm amplifier with 1.8 pF on its output gives 57 degrees or more.
- **Calibration gain of 2.1 after the Q trim.** The trim took afilt to 0.87 and then 0.78, and the fixed 2.4 ratio went with it, so the oscillation grew slowly and stopped after a code step. Each steered half now has nine units against ten in the main segment, for 2.8 times afilt.
- **A under mismatch, 30 to 100% spread.** Besides the replica pair's offset, the two error-amplifier tails (2 um2 each) scaled a 66 mV comparison, and single short replica loads put their current mismatch across R_T. The replica pair is now one long device a side at the main pair's current per W/L, with four R_T segments in series, long lvt loads from their own diode and long amplifier tails, for a sigma of about 2% on the schematic.
- **Servo gate at vss at code 127.** With the shadow tails on ntune, gm grew 2.5 times over the code range and R_T could not follow at tt and ss corners, so Q reached 1.9 at ss_cold. The shadow is biased from nbias, which holds Q at 0.96 to 1.04 over codes and corners.
- **Replica common-mode loop latched.** A loop holding the replica outputs at vcm lost its gain with the outputs near vdd, and a start with R_T off stayed there. Slowed for phase margin, it then slewed into a limit cycle at power-up. It was replaced by a diode-biased load.
- **Calibration-mode gain from a false operating point.** In calibration mode the filter loop has more than unit gain at DC, so ngspice fell back to a transient operating point that stopped on the growing oscillation (A_cal read 2.32 instead of 2.7 in one sample). The calibration-mode gain is taken with the follower's d inputs on vcm.
- **Servo amplifier input pair 14 mV from triode at ss_cold.** Its pfet_01v8 mirror diode needed about 1 V of Vsg there, which pulled xl down onto the pair. The mirror and the output device are pfet_01v8_lvt, for 71.6 mV or more on every shadow device (`make headroom`, schematic).
- **The lvt servo mirror slowed power-up by 1 us.** At power-up the servo gate sits at vdd with R_T off, and the first stage's 10 uA tails slew its output up against the Miller capacitor until the lvt output device turns off, which lies higher than for pfet_01v8. The startup settled in 5.27 us at the ff crossing with high R and C (`make crossings`, extracted leaves). The tails and the output stage's source carry twice the current (two units each): 2.93 us there (`make crossings`, extracted leaves, run before the trial of the output device below), and 57 degrees for the servo loop at ff_cold (CI run of commit 648ab04).
- **Servo output stage at half the mirror's current density.** The output device is twice the mirror diode's width while its source carries about one tail's current, the diode's own, so xr sits 54 mV off xl at ss_cold (`make headroom`, schematic), a systematic offset of the servo that the afilt trim takes up at tt only. It was so before the tails were doubled too. With the output device at the diode's size, xr sat 10 mV off xl, but mismatch sample 4 at tt then powered up to vcm at 1.41 V in the 1 us and 10 ns ramps and the start with vcm high, a second DC state that Newton confirmed. The cause was not found in the time, so the output device stays at twice the diode and both are listed.

## DAC, bias and limiter

- **vcm stuck 25 to 190 mV high.** The pfet_01v8 follower needed its gate below vss at ss_cold. The follower is pfet_01v8_lvt.
- **vcm rang by ±110 mV at ff_cold with 10 pF.** The follower output is inductive near 60 MHz. 4 pF plus a series RC damper settle it.
- **Limiter drew 150 uA when off.** Pulling its output low made the idle pair conduct backwards from the mirror. The mirror sources are switched by calb.
- **Limiter judged 222 mV into triode.** The headroom run (schematic) judged every device that carried current at its least margin over the oscillation, so the comparator's output pair, which switches rail to rail, was judged. A device whose Vds swings over 1.2 V is now a switching device. An earlier record also judged the limiter's xi5 in filter mode; the present run finds every limiter device under 0.2 nA there, below the 20 nA off threshold, so it is judged by that threshold alone. The tails of its second and third stages still fell 40 to 80 mV into triode at ss_cold, because the narrow diode loads and the regular-threshold pairs left their sources low. The later pairs are nfet_01v8_lvt and the loads three and four times wider, for 63.6 mV or more.
- **DAC scaled single devices missed the unit ratio by up to 30%.** Every weight is a group of one unit device.
- **osc stayed at vdd at ff, 1.98 V, 85 C with high R and C.** The filter oscillated in calibration mode, but no window counted an edge and the search ended at code 127 with err. The comparator's output co falls only to its stage's tail, a pfet_01v8_lvt threshold and an nfet_01v8_lvt Vgs under vdd, which was 1.02 V there, above the threshold of the kit inverter on co. The inverter is replaced by a common-source pfet_01v8_lvt of the mirror device's size with a 10 uA sink from nbias switched by cal. It switches 82 mV under the stage's balance, and the osc bench counts 11, 34 and 38 edges in the last microsecond at codes 0, 86 and 127 there (extracted leaves, limiter schematic, before the follower's d-pair change).
- **The old output stage was marginal at the four corners too.** Its threshold sat 11 mV off at tt, and the limiter bench gave duty cycles up to 63% at tt, 71% at ff_cold and 78% at ff, 1.62 V, 85 C. Common-source pfets of W = 3 or 4 switched above the balance (duty down to 45.6%), and a pfet_01v8 of W = 1, L = 0.15 gave up to 57.3%.
- **Duty cycle of 55.3% at half the least amplitude at ff, 1.98 V, 85 C, high R and C.** After the follower's d pair brought the oscillation down to 33 to 67 mV, the limiter bench steps hp from 16.5 mV. At 16.5 mV and 5 MHz the limiter's threshold, about 2.7 mV at hp there, gives 55.3% against the row's 55%. At the least oscillation amplitude (33 mV) the duty is 52.5%, and both edges are counted, so the duty moves no count. Not mended; listed.

## Logic and co-simulation

- **vlnggen built a library named `.so`.** It names its output after the first argument ending in `.v`. The Makefile links the wrapper as a `.v` file, names the top module, and checks that the library exists, because vlnggen exits 0 when Verilator fails.
- **The shared library path failed to load.** ngspice lowercases `.param` and subcircuit parameter strings. The deck includes a `.model` line with the quoted path, which `make logic` writes.
- **A library that fails to load is only a message in ngspice.** Every output then stays low. The whole bench fails unless done rises.
- **win glitches for zero time at the window edges.** The edge multiplexer is a real hazard of one gate delay. win is judged at its settled value.
- **Icarus 13 `$isunknown` of a concatenation returned 1 with every bit known.** The reset check uses a reduction XOR against x.
- **The logic bench missed a removed low-count err.** Every stopped-oscillator case also ended at code 127. A warm start with osc held low was added.

## Calibration

- **Code 46 and f0 of 22.7 MHz after calibration at tt.** The oscillation runs about 13% under the bandpass f0, against the small offset that the budget assumed, because of the follower's and the d node's lags. The target was then set to 256 scaled by the offset at tt, with the half-unit cell taken out. It is now 223 half-periods, from the middle of the offsets at the four corners and the two crossings of signoff/crossings.toml.
- **No count in the second window.** The step from code 64 to 32 moves ntune by 40%, the servo gate swings the wrong way while it follows, and the oscillation dies out. With no noise in the simulation it never restarts. Each new trial now gets a one-cycle kick.
- **The oscillation's offset from the bandpass f0 spreads over the corners.** On the extracted core it runs 12.8% (ss_cold) to 15.4% (ff_cold) under f0 at the trimmed code (CI run of commit 648ab04), against 1% either side of the 14.6% at tt. The part that the large signal adds grows at the lowest codes: the amplitude is set by the shadow pair's weak-inversion limit and scales with temperature (74 mV cold, 93 mV at tt, 113 mV hot, bp peak, osc bench in the CI run of commit c14a1e5), while the integrators' linear range shrinks with their tail current. Three attempts, each run with the osc bench on the schematic at the four corners on a copy of the tree, narrowed the spread but none reached 2%:

  | Change | Offset at tt, ss_hot, ss_cold, ff_cold (%) | Spread (%) | Against it |
  |---|---|---|---|
  | none (schematic) | −13.97, −13.30, −11.52, −15.51 | 3.99 | |
  | ota degeneration 1.5 times (l = 4.8) | −11.39, −11.64, −9.82, −12.79 | 2.97 | code 120 at ss_hot on the schematic, and the extracted core sits about 28 codes higher, past 127 |
  | ota input pair W = 8 for 13 | −12.70, −12.41, −10.75, −14.05 | 3.30 | f0 per code lower, code 80 at ss_hot on the schematic |
  | afilt 0.95 for 1.08 (A_cal 12% lower) | −11.80, −12.05, −10.00, −12.46 | 2.46 | A_cal 2.22 at ss_cold, at the floor of row a_cal_mismatch before any mismatch, and Q off its trim |

  The last two together would make about 1.6% by the same split, but they need both a wider DAC range and a calibration gain under the mismatch floor. The row stays open (osc_offset) with its best figure, −12.77% at ss_cold.
- **+4.35% after calibration at ss, 1.62 V, 85 C with low R and C.** The oscillation ran 18.1% under the bandpass f0 there, against the 14.4% that the count target of that time (219) assumed. A split of the offset one cause at a time (`make offset`, diagnosis copies of the extracted core) showed where the spread came from. At tt and at the two crossings of signoff/crossings.toml the follower's lag took 4.9 to 5.4% off, the d path's lag 1.2 to 1.4%, and the integrators' excess phase and output conductance 2.6 to 3.0%, while the large signal took 3.1 to 7.4%. So the large signal made nearly all of the spread. With an ideal follower the oscillation grew 1.5 times and its large-signal part reached 8.7 to 14.5%, so it comes from the integrators' compression, and the follower's d pair had been limiting the amplitude as much as the shadow pair. Note that the follower's lag moves the oscillation (5.5% at tt), not the bandpass peak (0.4%).
- **Three attempts on the offset over the range**, each run with the osc bench on the extracted core at the four corners and at the two crossings of signoff/crossings.toml (ss, 1.62 V, 85 C, low R and C; ff, 1.98 V, 85 C, high R and C):

  | Design | tt | ss_hot | ss_cold | ff_cold | ss low RC hot | ff high RC hot | Spread |
  |---|---|---|---|---|---|---|---|
  | before | −14.77 | not rerun | −12.77 | −15.42 | −18.12 | −13.45 | 5.4 |
  | 1. mirror copies at their masters' fingers (tails 20 uA) | −14.67 | −14.32 | −12.22 | −15.94 | −18.68 | −12.95 | 6.5 |
  | 2. d pair on one nbias unit, six units a side, cross-quad for the fold | −11.55 | −12.36 | −10.84 | −10.60 | −13.32 | −11.75 | 2.7 |
  | 3. as 2, afilt retrimmed to 1.13 | −11.65 | −12.61 | −10.84 | −10.91 | −13.45 | −11.78 | 2.6 |

  The ss_cold and ff_cold figures before are those of the CI run of commit 0310866, and the ss_hot and ff_cold figures of the second design come from a run before the cross-quad was added. The second design halves the oscillation (bp peak 33 to 67 mV, against 74 to 113 mV), because the d pair's tail now sets where the loop limits, and the large-signal part falls to 1.2 to 3.4%. A first try at 7.5 uA and two units a side on the schematic limited at 17 to 23 mV, but its gm was 18% low (Q 0.86 at tt), and four units at 10 uA (0.98 of the feedback pair's gm) was the sizing taken over. The four corners now lie within 1% of tt, but ss, 1.62 V, 85 C with low R and C stays 1.8% under tt: its amplitude is still the largest (63 mV at the trimmed code) against the smallest gm·Rs of the integrators. The row osc_offset of the crossings' configuration stays open with that figure.
- **Q of 0.96 at tt after the d-pair change.** The d pair's gm came out 4% under the feedback pair's at tt. afilt is retrimmed from 1.08 to 1.13 (segment width 4.6 um, reference tap 78.35 um), for Q = 0.995 at tt (osc bench's AC trim, extracted leaves).
- **hp common mode 100 mV high at ff, 1.98 V, 85 C, high R and C, with the d pair on one unit.** The fold lost 5 uA a side of tail current, and the cmfb shares were already down to 0.9 uA there, so the cmfb ran out of range (the netlist of this run was not recorded). The d pair's second nbias unit now reaches fa and fb through a cross-quad on d whose differential currents cancel, so the fold keeps its balance.

## Benches

- **The whole circuit took over 20 minutes for 4 us a minute.** 450 MOSFETs, most of them repeated DAC and shadow units, cost half the run time. Each group of identical units became one kit device with m and mult, for a quarter of the time at the same result.
- **The follower's loop gain read 2e-4.** The loop bench drove the filter input with its AC source, which cancels the injected signal. Loop runs use a quiet input.
- **The follower's return ratio was below unity at low frequency.** The integrators close an outer loop around it. The loop bench ties the follower's lp, bp and d inputs to vcm before opening its own loop.
- **Second DC state with vcm at 1.5 to 1.8 V.** The d load-bias amplifier's NMOS pair, with vcm high, sat above its pfet_01v8 mirror diode and lost its gain, so the d loads stayed on and R_T returned their current into vcm. The mirror is pfet_01v8_lvt, and every deck checks its operating point's levels and reports a transient-op fall-back.
- **d under vcm.** The steered halves brought more tail units to each side of d than it had load units. Each side has fifteen load units for its fifteen tail units.
- **An inverted loop gain read 180 degrees too good.** The margin is wrapped into (−180, 180], so positive feedback gives a negative margin.
- **vcm buffer loop with 16 degrees of margin.** Its error amplifier crossed at 25 MHz, close to the flipped follower's own loop. The tail is 2.5 uA and the dominant capacitor 30 x 30 um, for about 2 MHz and 70 degrees.
- **Benches several times slower on the extracted leaves.** Each finger and dummy is a device of its own after extraction, where the schematic groups units with m. The AC sweeps use fewer points (100 a decade for the bandpass, 20 for loop gain).
- **CI refused the follower fault after 87 minutes: loop_pm failed without the fault too.** The loops bench took 16 CPU minutes at tt, which passed its 30-minute limit on a slower, busier machine. Most of every AC run went to two things that repeat: about 6 s to read and expand the kit's device models, and about 9 s for each DC solution from zero, through gmin and source stepping. Each bench now solves the DC state once and hands it on as a nodeset, and one deck runs every code and every loop it needs, setting codes and injections by alter. The loops bench takes about a minute.
- **The nodeset left f0 0.25% off at code 127.** From a good guess, Newton stopped inside reltol 1e-3 with ntune 0.2 mV off. DC and AC decks solve to reltol 1e-4, which agrees with the stepped solution.
- **Three mismatch samples did not converge from a nodeset of the main levels.** Each op fell back to gmin and source stepping. The nodeset holds every node of the bias and the core except the resistor-string interiors.
- **At ff_cold no op converged from the nodeset, and the loops bench took 25 CPU minutes.** Newton converges there only from every node at the same code, DAC, drivers and limiter included, and gmin stepping failed each time before source stepping found the state. The loops bench warms up at each of its codes and gives those decks the whole nodeset, and decks skip gmin stepping. The loops bench takes 3 minutes at ff_cold.
- **The whole bench still took 22 to 28 CPU minutes a corner.** With ngspice's default sparse solver, factoring took a fifth of each time point and model evaluation two thirds. Every deck now asks for the KLU solver (`.options klu`), which gives the same solution: the whole bench at ff_cold fell from 27.6 to 18.0 CPU minutes with the same seven counts, code, f0 and Q, and the osc bench from 5.4 to 3.1 with its offset 0.01% apart (runs of this tree at ff_cold against the CI run of commit c14a1e5).
- **The step bench saw a settled oscillation drift by half a count.** Its phase was interpolated between crossings of both directions, which a duty cycle off 50% bends. The phase is interpolated between rising crossings, two edges a period.
- **Warm starts at ss_cold fell back to a transient operating point.** Source stepping failed there from zero, and the nodesets then held whatever state the transient reached. A warm start that falls back is solved again by Newton alone from every node of that state, which converged at ss_cold, so later decks start from a DC solution.
- **A deck with several analyses could not tell a silent failure.** An analysis that fails without an error leaves the previous plot current, and wrdata or the level probe would read it. Every analysis line in a deck is followed by the name of the current plot, and a name that repeats fails the bench.
- **A mismatch sample calibrated to 21.08 MHz in the spread bench.** The measure of the first rise after td = 0.9 us returned 0.80 us, when a crossing lay next to 0.9 us, in the mode that signoff's runs give ngspice (ngbehavior hsa), so the trial at code 64 counted 142 instead of 230 and the search kept bit 6. The deck counts from the second rise, and each trial's count is checked against its own waveform with the bench's edge measurement.

- **The follower's lag read with its loop open at DC.** With lp, bp and d on vcm, a mismatch sample's offset railed bp and lp and the deck's levels failed. The inputs now reach their nodes through 1 GH and sit on 1 F to vcm, so the loop is open only at 20 MHz.
- **An AC state too small to solve from.** An AC deck first wrote its state with `print all` on the operating point that keepopinfo keeps, which holds only the saved nodes (12 in cal_gain), and Newton from it did not converge at ss_cold code 0. A state run now solves that operating point alone and writes every node with `wrnodev`.
- **KLU and nodesets.** The first Newton re-solve of the model's block deck at ss_cold stopped in KLU (a nodeset on a node that only a voltage source and a controlled source's control touch). The re-solve deck runs without KLU.
- **Notes out of order.** With stdout redirected, ngspice printed every stderr note ahead of stdout, so a fall-back could not be tied to its analysis. ngspice runs line-buffered.
- **The limiter bench's amplitude steps all fired at the start.** ngspice expands `{t0 + tseg}` in a B-source without outer parentheses, so `u(time - {t0 + tseg})` read as time − t0 + tseg. Each brace sits in parentheses.

- **Every re-solve failed in a run folder with capitals.** ngspice's `wrnodev` lowercases its file name, so in a clone under a folder with capitals no state file was written and every deck that fell back stopped the bench (whole, osc, loops, thd, step, spread and startup at ss_cold or ff_cold, in a CI-like run of commit c64e819). The deck now moves into the state's folder with `cd`, whose argument keeps its case, and names the file there.
- **Newton from the transient state of the model's block deck stopped short at ss_cold.** With the default 100 iterations it fell back again; with 2000 it converges without stepping. The re-solve allows 2000.
- **The model's calibration-mode block run fell back in its transient at tt.** Its ramp solves its own first point, and the rule for fallen transients refused it. The deck reads the shadow's and the follower's common modes at the ramp's first point and checks them as it does after its AC run.
- **The sweep refused its own points after the target moved to 223.** Its planned counts were typed for a target of 219, so some stood within 1.5 counts of the new one or of its half. The counts are now written against the target.
- **A forced start lost its forced level at ss, 1.98 V, −40 C.** The operating point with vcm held by .ic fell back to a transient one, which ended in the working state, so the start with vcm high never ran (`make crossings`, commit 671e340). The forced start now solves the DC state with vcm held by a source in a deck of its own, and the transient starts from every node of it with the source gone. It settles in 0.88 and 1.08 us at the two crossings and in 0.91 to 1.26 us at the four corners (startup bench, runs of this tree).

## Model

- **The model's first gm law had no fit to the ota.** A degenerated square-law pair, sqrt(beta N) / (1 + rs sqrt(beta N)), can only grow more slowly than sqrt(N), and the ota's gm grows as N^0.59 from code 0 to 64 (71 to 194 uS at tt, block runs of the model bench on the extracted ota), because its pair leaves weak inversion over the range. The input device follows the EKV interpolation from weak to strong inversion before degeneration, fitted through codes 0, 64 and 127. It is within 0.2 to 0.6% at code 24 (development runs of the model bench at tt, ss_hot, ss_cold and ff_cold, extracted leaves).
- **A DC sweep for the shadow pair's limit took 4 CPU minutes.** Each point through the limiter's threshold went through gmin and source stepping in the block deck. The limit and the threshold come from a 1 us ramp in a small deck of their own, and the block deck takes one DC solution, with one AC sweep giving the 1 and 20 MHz points.
- **The follower's pole read 5% short.** It was taken from the phase lost between 1 and 20 MHz as if the phase at 1 MHz were zero. The pole is solved from atan(w2 tau) - atan(w1 tau).
- **A 2 ns time step counted one edge fewer in the decide bench.** At tt the final window counted 219 where the 1 ns step of the whole bench counted 220, which moved the transistors' crossing across a code (development runs of the decide bench, extracted leaves). The decide bench keeps 1 ns, at 3.7 to 4.9 CPU minutes a corner for its 10.2 us run (CI run of commit 0310866).
- **A stopped model toggled osc on numerical noise.** With the limiter's threshold at zero, a loop that does not oscillate leaves hp at zero and osc at exactly half the supply, the logic's threshold, and a development run of the sweep bench (a_cal = 1.5) counted 182 spurious edges. The model's default threshold is the limiter's measured offset, and the sweep sets 5 mV.
- **A model fitted at its first crossing ended 8 codes from the transistors'.** From the typical ratio alone the model crossed at code 61 at tt, where the transistors counted 238 against the target of that time, 219. The fit is made again where the fitted model crosses, and the tt fit ends at code 48 after two transistor runs (development run of the decide bench, extracted leaves).

## Layout

- **ota tails split into 2 um units ran 4% under itune.** The models differ with width, so the units keep the DAC diode's 4 um.
- **Extracted follower lags 2.5 degrees more than the schematic.** fa, fb and x carry 37 to 55 fF of wiring against the 5 fF estimates, from long tracks through the input row.
- **Shadow with 2877 fF of wiring.** Every shared net ran to a field of risers at the block's edge. Risers inside the rows and a flipped cascode row cut dp and dn from 150 to 66 fF.
- **Mirror copies drawn at other finger widths than their masters.** The follower's tails were drawn as 1.5 um fingers against the 4 um nbias master, its output sources as 6 um against the 8 um pbias master, the fast cmfb shares as 4 um against the cmfb diode's 8 um, and the folding master at 6 um against 10.25 um copies. LVS compares only merged total width, so it passed. At ss_cold the extracted tails ran 22% under the schematic and xip 11% over, which put hp 74 mV above vcm. Every copy is now drawn with its master's finger and L, and each finger is a device in the schematic. The tails became two units (20 uA), the z mirror a sixth, and the folding ratio 4. hp sits within 5 mV of vcm, and the follower leaf lags 4.2 to 7.9 degrees (fdccii leaf bench, extracted).
- **`nf=` devices simulate another model bin.** ngspice picks the kit's bin from a device's total width, so W = 16 with nf = 4 ran 18% above four 4 um devices. Fingers are written as separate devices.
- **Half-unit step sources in the shadow.** xisp and xisn were single narrow fingers against 8 um and 4 um masters. Each is now two master fingers in series.
- **The follower's tail row lost its grid.** With the d pair's single tail at the centre, the row had one device fewer, every gate contact moved half a pitch and met the sink row's contacts on the nbias track (Magic and KLayout metal1 and via1 spacing). The d pair's tail and the cross-quad's take the two centre places, so the grid is kept.
- **A short from the core's stub onto the follower's x riser.** The y4n stub dropped from its track's west end at x = −1.09, over the follower's own xn riser at −1.0, which reaches down to the input channel (LVS: hpn joined to d). The y4n stub now leaves 1.09 um further east, and the x stubs continue the follower's x risers.
- **Stubs down the shadow's d risers met its cascode-source risers.** Extended south through the shadow's rows, the dp and dn risers passed the ma to kb risers between the pair and cascode channels (Magic metal3 spacing, LVS). dp and dn leave west on their metal2 tracks to columns beside the shadow instead, as cal, calb and pbias do.
- **Input switches: unused gate contacts and well notches.** The kit generator draws a gate contact at both ends of each device, and the unused ones were under the metal1 least area, 0.2 um from the tap diffusion. Each gets a metal1 extension away from the diffusion, the tap strips moved out, and the well around the pfets covers the generator's own wells, which had left notches under 1.27 um (Magic and KLayout).
- **Coupling of 57 fF between bpp and bpn in the first core.** One row of leaves over a 570 um channel with tracks 0.4 um apart gave 57 fF between bpp and bpn, 45 fF between lpp and lpn, 36 fF from dp to ntune and 20 fF from lpp to bpn (hierarchical extraction of the core). Two rows about a channel of about 330 um, each pair two tracks apart, vss shields between the groups and columns 1.4 um apart bring them to 22.5, 20.6, under 0.01 and 2.2 fF.
- **Bias, MIM over its generator's size.** The 45 and 63 um plates of the schematic are past the generator's 30 um limit, so they are arrays of equal units with the same area (xvc four units of 22.5 um, xvd nine of 21 um), which adds 0.8 and 1.2% through the perimeter term.
- **Bias, capm.11 between stacked MIM plates.** Metal3 bridges between stacked plates, and the next plate's metal3 1.3 um over a MIM, broke the 1.34 um rule. The stacked vss plates join through the generator's metal4 contact strips and the stack gap is 2 um.
- **Bias, metal least areas.** The unused top gate contact of xf2 was too small; `topc 0` moved the device, because the generator centres its drawing and not the gate, and left its gate open in LVS. A metal1 patch covers that contact. Lone via pads at the resistor terminals got metal3 patches.
- **DAC devices 0.31 um off their drops.** The generator's cell with only a top gate contact sits 0.155 um above the gate centre, and the offset was applied with the wrong sign, so LVS found 224 nets against 24.
- **DAC switch gates, metal1 spacing.** The 0.3 um label pad was 0.135 um from the bit-6 gate strap, and 0.26 um wires on 0.29 um contacts left 0.015 um notches (54 Magic and 18 KLayout errors). Label wires are 0.3 um wide with the pad 0.5 um above the contact.
- **LVS passes two DAC units that trade places.** A bit-6 unit exchanged with a bit-5 unit keeps every net's unit count. `make dac-centroid` reads the units' places from the drawn GDS and fails when a group's centroid is off the array's centre by more than 2e-4 of the span (3e-5 on the clean array, 1e-3 and 2e-3 with the swap).
- **Limiter drops that touched in their channel.** Tail-row and pair-row drops met in the first channel (t1 with t3, t2 with vss, co with vss), and a pfet-row drop met a pair gate. The tracks are ordered with the one-sided nets outside and the shared nets between, and the tail row ends 0.4 um short of the pair row.
- **Limiter wire loads over their estimates.** The first extraction gave 3.2 fF from a1n to a1p, 14.9 fF on co and 11.5 fF on cs against estimates of 3 and 2 fF. Load drains outside, tracks grouped by phase and each pfet group centred over its pair give 1.7, 12.9 and 9.3 fF, and every limiter row is met.
- **Host buffers made the sweep bench nine times slower.** With the logic's clk, rst_n and en driven through 50 Ohm into kit buffers, as in the whole, cal and decide benches, the sweep bench's 39 model runs took 6.6 CPU minutes at tt instead of 0.7. The sweep drives the model, not the transistors, so its inputs are ideal sources with the same 1 ns edges (1.5 CPU minutes and 0 wrong codes in a sweep run at tt on this tree).
- **The whole bench slower with the host buffers.** With clk, rst_n and en driven through kit buffers, the whole bench took 33.3 and 35.1 CPU minutes at ff_cold in two .ci/runs on clean clones (commits 12f5c0c and 9e7cd01) against 28.9 before, and decide 7.8 and 10.4 against 7.5; the CI runs took 65 and 80 minutes on 8 cores against 64. The buffers' share was not separated from the rest of that tree's changes or from the spread between runs. Not mended: listed under cpu_benches in signoff/pending.
