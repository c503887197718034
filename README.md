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
                                                                       A = afilt (filter), 2.4 afilt (cal)
 code[6:0] --> kit-cell drivers --> dac --> ntune --> ota, ota, shadow and its gain servo
 ibias 10 uA --> bias --> nbias, pbias, vcm
 clk, en --> situtune_cal (SystemVerilog) --> code, cal, kick, done, err
```

## Results

RESULTS_TABLE

## Commands

| Command | What it does |
|---|---|
| `make` | Builds the logic's co-simulation library and runs the main job: the whole circuit at the typical corner, transistors with the logic, calibrating and then filtering. It prints the final code, f0 and Q. |
| `make check` | The tests: `signoff run` on every configuration in signoff/, the measurement-script tests, the logic testbench, and the list in signoff/pending. |

Recorded runs, each writing a short record under doc/runs/: `make range` (f0 at codes 0 and 127
at every corner), `make headroom` (Vds − Vdsat at ss_cold and 1.62 V), `make technique` (the
bandpass at three settings of A, with its plot), `make logic-stuck` (a calibration with osc held
low).

## Tools

The project needs ngspice 45 with XSPICE d_cosim, Verilator, Icarus Verilog, Tcl 8.6 with
tcllib, the SKY130 kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff run`
ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is on the list in signoff/pending, which `make check` prints.

## Repository

| Path | Contents |
|---|---|
| spice/ | One subcircuit a file: bias, dac, cmfb, ota, fdccii, shadow, limiter (the leaf blocks), core and situtune (the levels above), logic (the d_cosim wrapper) |
| rtl/ | The calibration state machine and its co-simulation wrapper |
| benches/ | The command benches that signoff runs, in Tcl |
| tcl/ | Deck writing and the measurement procedures |
| signoff/ | The configuration, the locked limits and the pending list |
| tests/ | Tests of the measurement code and the logic testbenches |
| doc/ | Design review, design failures, recorded runs |
