# kalstart

kalstart is a 1.2 V, 20 mA low-dropout regulator hard macro in SKY130 for a duty-cycled
wearable sensor chip. It runs from 1.62 to 1.98 V over -20 to 85 C with a 0.6 V reference, a
2 MHz clock and an off-chip 1 uF output capacitor. On every enable it measures and cancels its
error amplifier's offset with a successive-approximation search, then ramps its output up and
stops its clock. The error amplifier is compensated by three feedforward transconductance paths
(TFF), after Zheng, Shu and Chang, "A Fast-Transient Radiation-Tolerant LDO-cum-Latching Current
Limiter", IEEE Transactions on Power Electronics, 2024, Section III-A.

```
        VIN ──────────┬────────────────────┬───────────────────┐
                      │                    │                   │
 VREF ─┬───────┐ ┌────┴──────┐  N2  ┌──────┴──────┐ gate ┌─────┴───────┐
       │ cal   └─┤ error_amp ├─────►│ gate_driver ├──┬──►│ pass_device ├──┬── VOUT
       │ short   │ FF1 FF2   │      └──────▲──────┘  │   │  + replica  │  │
       │      ss►│ FF3  C_M ◄┼── VOUT      │ lim     │   └──────┬──────┘  │
       │      fb►│      C_F  │      ┌──────┴─────────┴──────────┴───┐  divider
       │         └──▲────┬───┘      │ current_limiter + soft-start  ├─ss  │ fb
       │    trim_dac┘    │ N2       └───────────────────────────────┘     │
       │                 ▼                                                │
       └──────────► cal_comparator ──► cmp        bias ──► bias_ok, ibias │
  CLK, EN, bias_ok, cmp ──► kalstart_ctrl (SystemVerilog SAR) ──► cal, strobe, ss_rst, CAL_DONE, TRIM[5:0]
```

The blocks, the loop and where the design departs from its plan are described in
[doc/design.rst](doc/design.rst). The review of the plan is in
[doc/design_review.rst](doc/design_review.rst), and the failures met during design in
[doc/failures.rst](doc/failures.rst).

## Results

The error amplifier is drawn ([doc/layout.rst](doc/layout.rst)), DRC clean in the kit's
KLayout deck and in Magic's rules, matched by LVS, and every bench of the regulator simulates it
extracted from its layout (wiring capacitance only); every other block is simulated from its
schematic. The figures come from the CI sign-off run of commit 75bf09b (`make test` in
`.ci/run` on a clean clone), and each is the worst over the corners tt (1.8 V, 27 C), slow_cold
(ss, 1.62 V, -20 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, low), over
the temperatures and loads that a row names, and over eight mismatch samples at every corner
where the row asks for them. The later commits change the documents, the wake plot and one
comment, and move the margin and pole scripts' reading of probe files into one function; those
scripts, run again on the 99 loop, limit and loops run folders of that CI run, print exactly
what the CI run's posts printed, and the whole CI was not run again.

| row | limit | worst, amplifier extracted | where | status |
|---|---|---|---|---|
| output at 0.1 mA after wake-up, typical corner | 1185 to 1215 mV | 1199.7 mV | tt | met |
| output at 0.1 mA after wake-up | 1185 to 1215 mV | 1199.1 mV | fast_hot | met |
| output error after calibration, 0.1 and 20 mA, 1.62 to 1.98 V, eight samples at every corner | at most 15 mV | 9.3 mV | slow_cold, sample 2 | met |
| the same, nominal devices | at most 15 mV | 2.1 mV | slow_cold | met |
| enable to output within 1% | at most 120 us | 114.9 us | slow_cold | met |
| load-step undershoot, 0.1 to 20 mA | at most 30 mV | 20.1 mV | slow_cold | met |
| load-step overshoot, 20 to 0.1 mA, read in the 20 us after the release | at most 30 mV | 6.2 mV | fast_hot | met |
| phase margin at 0.1, 1 and 20 mA | at least 45 deg | 51.3 deg | fast_hot, 0.1 mA | met |
| PSRR at 100 kHz and 20 mA | at least 30 dB | 42.3 dB | tt | met |
| dropout at 20 mA, -20 and 85 C | at most 200 mV | 131.8 mV | slow_cold, -20 C | met |
| current limit, -20 and 85 C, eight samples at every corner | 30 to 50 mA | 34.9 to 46.0 mA | slow_cold, 85 C, sample 7; fast_hot, -20 C, sample 2 | met |
| the same, nominal devices | 30 to 50 mA | 36.0 to 44.0 mA | slow_cold, 85 C; fast_hot, -20 C | met |
| quiescent current | at most 120 uA | 106.6 uA | tt | met |
| limit loop phase margin, 15 ohm and 5 ohm loads | at least 45 deg | 53.2 deg | fast_hot | met |
| local loops' phase margin, 0.1 and 20 mA | at least 45 deg | 57.0 deg | fast_hot | met |
| bias start-up during a 1 ms ramp | at least 0.1 uA | 1.47 uA | slow_cold | met |
| shutdown current at 85 C (stretch) | at most 200 nA | 945.9 nA | fast_hot | missed |
| line regulation at 20 mA (stretch) | at most 2 mV/V | 1.28 mV/V | fast_hot | met |
| error amplifier's offset at the middle code, eight samples at every corner (signoff/error_amp.toml) | -16 to 16 mV | -2.6 to 4.7 mV, extracted | tt, sample 2; slow_cold, sample 5 | met |

The load-step overshoot is the highest output in the 20 us after the release. At 0.1 mA the
output is still rising then and peaks about 30 us after the release, and that peak is not read.

The limit loop's margin is read at the corners with nominal devices. In slow_cold sample 6 at
-20 C the 15 ohm operating point lies on a fold of the limited output, where the loop has
positive feedback at dc; the limit bench prints no margin there, and the fold stands in
`signoff/pending` (`review_limit_fold`).

The behavioural model's agreement and the logic's bench, reset test and flow are not built, so
their rows are not measured. The project adds rows of its own for the design review. Met with
the amplifier extracted: the phase margin at 20 mA with VIN at 1.62 and 1.98 V and at -20 and
85 C (54.1 deg at slow_cold, 1.98 V, -20 C), the logic's code against the DC search (0 codes)
and a warm re-enable's code (at most 1 code from the first over the samples), the codes'
distance from the ends of the range (at least 24), the wake-up's settledness (0.34 mV over the
last 10 us of a hold) and time points (15,817 at most), the peak supply current from EN
(19.5 mA), at fast_hot and 1.62 V (18.8 mA) and after a warm re-enable (0.5 mA), the largest
output slope of the wake-up (18.6 mV/us), the second load step (13.7 mV), ringing (below
0.002 mV), the current after a 5 ohm short at -20 and 85 C (42.3 mA), bias_ok at VIN 1.39 V,
the error after the mode changes (3.4 mV) and after a brownout (3.4 mV), the overshoot after an
overload release (18.8 mV), the codes after the power-ups with EN high, the time to 1% after
the mode changes (113.6 us) and after the slow power-ups (111.0 us), the peak supply current of
the mode changes (19.8 mA above the load), the peak supply current and slope of the power-ups
on slow supply ramps (19.0 mA, 18.6 mV/us) and the slope of the mode changes (18.8 mV/us),
CAL_DONE after every mode change, bias_ok's thresholds and edges, the bias current (1.47 to
2.68 uA), the benches' operating points, the sense equaliser's operating point (5.3 mV from
VOUT at most), the dropout pull-down's current in regulation (5 nA), the trim range on eight
samples, and the comparator's decisions (54 ns at a 1.34 V supply). Missed with the amplifier
extracted, and met on the schematic in the CI run of 97fca07: the error after a warm re-enable
in four fast_hot samples (up to 48.3 mV against 15 mV, 8.3 mV on the schematic). Missed on both:
the settledness after the mode changes (0.57 mV extracted and 0.64 mV on the schematic against
0.5 mV, after the overload release at fast_hot). Every miss stands in
`signoff/pending` with its figures.

## Commands

The main job, the whole circuit with its logic in ngspice and Icarus at the typical corner,
writes its figures and the plot [doc/wake_tt.png](doc/wake_tt.png) (VOUT, the pass gate, the
soft-start node and the trim code; the plot is generated by `benches/plot_wake.py` and committed):

```
make wake
```

It draws the plot from every run that completes, and then exits with an error if one of the
wake-up's rows misses at tt; none does at this commit.

The tests: the measurement code's unit tests, the amplifier's layout, and then both sign-off
runs, the regulator's (signoff/kalstart.toml) and the drawn error amplifier's
(signoff/error_amp.toml: DRC, LVS, extraction, its offset bench and its layout fault):

```
make test
```

`make layout` alone draws the error amplifier from `layout/error_amp.tcl` into
`build/gds/error_amp.gds`, and `make amp-signoff` runs the amplifier's sign-off alone. The
layout plot [doc/error_amp_layout.png](doc/error_amp_layout.png) is generated from that GDS by
`layout/plot.py` (run it with the Python that has the klayout module), and the layout is
described in [doc/layout.rst](doc/layout.rst).

Two longer runs stay outside CI and leave their printouts in `build/records`:
`make crossings` (each block's short bench at the crossings of process, supply, temperature and
passives) and `make loop-table` (the loop table of the design description). Their results are
recorded in [doc/design.rst](doc/design.rst); the crossings there come from a run before the
amplifier was drawn and before the present limiter and divider, and have not been rerun.

Both install the Python packages of `requirements.txt` and build the logic for d_cosim first.
They need ngspice 45 with d_cosim, Icarus Verilog, Magic, Netgen, KLayout, the SKY130 kit
under `$PDK_ROOT` and the sign-off command `signoff`, which this project does not contain and which must be installed on
the machine. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed
off. While items stand in [signoff/pending](signoff/pending) the run ends with `SIGNOFF OPEN`.

One run of `.ci/run` on a clean clone of commit 75bf09b with an empty HOME, on this machine's
8 cores and with nothing else running, took 96 minutes of wall time and 742 CPU minutes (738
user, 4 system). The regulator's sign-off run ends with `SIGNOFF OPEN` and the amplifier's with
`SIGNOFF PASS`. That is well over the project's budget of about 200 CPU minutes, and on two cores
it would take about six hours. The same work has become slower on this machine, and its speed
varies from run to run: a wake-up at tt took 143 s of simulation in the CI run of ad38aec (193
CPU minutes in all), 302 s in the CI run of 65e37bf (593 CPU minutes) and 491 s in that of
75bf09b, which has the same netlists as 65e37bf. With four other simulations running, two tt
wake-ups took 509 and 521 s on ngspice's default solver and 331 and 346 s on KLU, which the long
transient benches now use. The wake bench's 28 runs took 224 of the CPU minutes of the last run.

## Files

| folder | contents |
|---|---|
| spice/ | one block a file, and `kalstart_core.spice`, which wires them with kit buffers at the logic boundary |
| rtl/ | `kalstart_ctrl.sv`, the calibration logic |
| layout/ | the error amplifier's layout script and the script of its plot |
| benches/ | the ngspice decks, the board fixture, the d_cosim wrapper and the measurement scripts |
| signoff/ | `kalstart.toml`, `error_amp.toml`, the copy of the locked limits, and the pending list |
| doc/ | design description, design review, failure notes and plots |
| tests/ | tests of the measurement code, `cases/` and the planted faults in `faults/` |
