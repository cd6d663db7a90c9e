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

Every figure comes from the schematic (no layout is drawn yet), from the CI sign-off run of
commit 97fca07 (`signoff run signoff/kalstart.toml` in `.ci/run` on a clean clone), and is the
worst over the corners tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, resistors and capacitors
high) and fast_hot (ff, 1.98 V, 85 C, low), over the temperatures and loads that a row names,
and over eight mismatch samples at every corner where the row asks for them. The later commits
change only the documents and the pending list.

| row | limit | worst | where | status |
|---|---|---|---|---|
| output at 0.1 mA after wake-up, typical corner | 1185 to 1215 mV | 1199.5 mV | tt | met |
| output at 0.1 mA after wake-up | 1185 to 1215 mV | 1198.6 mV | fast_hot | met |
| output error after calibration, 0.1 and 20 mA, 1.62 to 1.98 V, eight samples at every corner | at most 15 mV | 9.2 mV | slow_cold, sample 2 | met |
| the same, nominal devices | at most 15 mV | 1.9 mV | slow_cold | met |
| enable to output within 1% | at most 120 us | 113.2 us | slow_cold | met |
| load-step undershoot, 0.1 to 20 mA | at most 30 mV | 19.5 mV | slow_cold | met |
| load-step overshoot, 20 to 0.1 mA | at most 30 mV | 6.8 mV | fast_hot | met |
| phase margin at 0.1, 1 and 20 mA | at least 45 deg | 49.1 deg | fast_hot, 0.1 mA | met |
| PSRR at 100 kHz and 20 mA | at least 30 dB | 40.8 dB | tt | met |
| dropout at 20 mA, -20 and 85 C | at most 200 mV | 147.4 mV | slow_cold, -20 C | met |
| current limit, -20 and 85 C, eight samples at every corner | 30 to 50 mA | 34.7 to 47.5 mA | slow_cold, 85 C, sample 1; fast_hot, -20 C, sample 6 | met |
| the same, nominal devices | 30 to 50 mA | 36.1 to 42.9 mA | slow_cold, 85 C; fast_hot, -20 C | met |
| quiescent current | at most 120 uA | 106.4 uA | tt | met |
| limit loop phase margin | at least 45 deg | 52.7 deg | fast_hot | met |
| local loops' phase margin | at least 45 deg | 50.8 deg | fast_hot | met |
| bias start-up during a 1 ms ramp | at least 0.1 uA | 1.47 uA | slow_cold | met |
| shutdown current at 85 C (stretch) | at most 200 nA | 946 nA | fast_hot | missed |
| line regulation at 20 mA (stretch) | at most 2 mV/V | 1.23 mV/V | fast_hot | met |

The behavioural model's agreement and the logic's bench, reset test and flow are not built, so
their rows are not measured. The project adds rows of its own for the design review. Met: the
logic's code against the DC search (0 codes) and a warm re-enable's code (0 codes from the
first, in every sample at every corner), the codes' distance from the ends of the range (at
least 19), the error after a warm re-enable (8.3 mV in tt sample 1, 4.5 mV on nominal devices)
and its time back to 1% (0 us, it never leaves the band), the wake-up's settledness (0.36 mV
over the last 10 us of a hold) and time points (15,818 at most), the peak supply current from EN
(20.2 mA, and 19.0 mA at fast_hot with VIN at 1.62 V) and after a warm re-enable (0.4 mA), the
largest output slope of the wake-up (18.8 mV/us, 18.6 mV/us at fast_hot and 1.62 V), the second
load step (12.7 mV), ringing (below 0.001 mV), the current after a 5 ohm short at -20 and 85 C
(42.6 mA), bias_ok at VIN 1.39 V, the error after the mode changes (2.8 mV) and after a
brownout (2.8 mV), the overshoot after an overload release (18.3 mV), the codes after a power-up
with EN high on 10 us, 100 us, 300 us and 1 ms ramps (at most 1 code), the time to 1% after the
mode changes (111.8 us at slow_cold, the brownout and the slow power-up timed from bias_ok
rising) and after the slow power-ups (109.2 us), the peak supply current and largest output
slope from each EN or bias_ok rise to ready in the mode changes (20.9 mA above the load and
19.0 mV/us at fast_hot) and in the power-ups on 300 us and 1 ms supply ramps (19.4 mA and
18.7 mV/us), CAL_DONE after every mode change, bias_ok on power-up ramps (first high at 1.50 to
1.54 V, one edge) and its thresholds (1.49 to 1.50 V rising, 1.29 to 1.30 V falling), the bias
current (1.47 to 2.68 uA), the operating points of the quiescent-current, PSRR and local-loop
benches, the dropout pull-down's current in regulation at -20 and 85 C (5 nA), the trim range
on eight samples, and the comparator's decisions at 1 mV and at a 1.34 V supply (54 ns). Missed:
the settledness after the mode changes (0.64 mV over 10 us against 0.5 mV after the overload
release at fast_hot, and 0.56 mV at slow_cold). It stands in `signoff/pending` with its figure
and cause, and the failure notes and the design review record what was tried.

## Commands

The main job, the whole circuit with its logic in ngspice and Icarus at the typical corner,
writes its figures and the plot [doc/wake_tt.png](doc/wake_tt.png) (VOUT, the pass gate, the
soft-start node and the trim code; the plot is generated by `benches/plot_wake.py` and committed):

```
make wake
```

It draws the plot from every run that completes, and then exits with an error if one of the
wake-up's rows misses at tt; none does at this commit.

The tests, the measurement code's unit tests and then the whole sign-off run:

```
make test
```

Two longer runs stay outside CI and leave their printouts in `build/records`:
`make crossings` (each block's short bench at the crossings of process, supply, temperature and
passives) and `make loop-table` (the loop table of the design description). Their results are
recorded in [doc/design.rst](doc/design.rst).

Both install the Python packages of `requirements.txt` and build the logic for d_cosim first.
They need ngspice 45 with d_cosim, Icarus Verilog, the SKY130 kit under `$PDK_ROOT` and the
sign-off command `signoff`, which this project does not contain and which must be installed on
the machine. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed
off. While items stand in [signoff/pending](signoff/pending) the run ends with `SIGNOFF OPEN`.

One run of `.ci/run` on a clean clone of commit 97fca07 with an empty HOME, on this machine's
8 cores, took 22.9 minutes of wall time and 154 CPU minutes (152 user, 2 system) while layout
work on two cores shared the machine, and its sign-off run ends with `SIGNOFF OPEN`. The run of
the commit before, 51b3a30, alone on the machine, took 18.5 minutes and 139 CPU minutes.
One wake-up run takes 1.6 to 2.4 CPU minutes and 15,400 to 16,400 time points,
a modes run 4.0 to 4.3 and a run of the slow power-ups 2.6 to 3.4 CPU minutes.

## Files

| folder | contents |
|---|---|
| spice/ | one block a file, and `kalstart_core.spice`, which wires them with kit buffers at the logic boundary |
| rtl/ | `kalstart_ctrl.sv`, the calibration logic |
| benches/ | the ngspice decks, the board fixture, the d_cosim wrapper and the measurement scripts |
| signoff/ | `kalstart.toml`, the copy of the locked limits, and the pending list |
| doc/ | design description, design review, failure notes and plots |
| tests/ | tests of the measurement code, `cases/` and the planted fault in `faults/` |
