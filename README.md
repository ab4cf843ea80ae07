# maznanocount

maznanocount is a 5-bit current-to-frequency ADC hard block for IHP SG13G2. It converts a current
of 0 to 32 nA flowing into `iin` into `floor(32 i_I / I_R)`, codes 0 to 31 with an overflow bit,
against a 32 nA reference current into `iref`. It runs from 1.08 to 1.32 V at 0 to 70 C.

Two identical relaxation loops run side by side. In each, a current-steering cell charges and
discharges an integrating capacitor between two thresholds, and a hysteretic comparator reverses
the current at each threshold. The conversion control parks the input loop until both loops leave
their upper turning points together, then counts the input periods that fit in 32 reference
periods. The comparator delay adds to every period, which makes the count too high by up to
0.9 LSB in mid-range. The trip-point generator removes this error by raising the input comparator's
upper threshold by R_c (I_R - i_I), which lengthens each input period by exactly the delay error
when R_c C = 2 tau. R_c is trimmed on `trim[2:0]` once at typical.

```
              vdd                                   vdd
               |                                     |
 iin  --> [ steer (input) ] --ramp_i--+--[ comparator ]--cmp_i--+
               ^   ncopy (i_I)        |      ^ vth_hi_i, vth_lo  |
               |        |            C_i     |                   |
             park_i     v                    |                   v
               |   [ tripgen: vth_lo, R_H, trimmed R_c,    ]   [ ctrl ] -- code[4:0], ovf, valid
               |   [ compensation max(I_R - i_I, 0)        ]   [      ] <- clk, rst_n, en
               |        ^ pcopy (I_R)        |                   ^
 iref --> [ steer (ref)  ] --ramp_r--+--[ comparator ]--cmp_r--+
               | ncopy (I_R)         |      ^ vth_hi_r, vth_lo
               v                    C_r
           [ bias ] -- i_h (4 x I_R) to vth_hi_r, comparator bias
```

## Results

Every figure below is from the schematic (no layout yet, junction areas and estimated wire loads),
with trim code 4, made by one run of `signoff run signoff/maznanocount.toml` (the convert, power
and startup benches and the 16-sample mismatch run). That run writes the full table of every row
and corner to `build/signoff/maznanocount/spec/table.md`.

| Figure | tt | ss_cold | ff_hot | Specification |
|---|---|---|---|---|
| code at 4 / 16 / 28 nA | 4 / 15 / 27 | 3 / 15 / 27 | 4 / 16 / 27 | within 1 LSB of 4 / 16 / 28 |
| ratio_error_lsb at 4 / 16 / 28 nA | +0.006 / -0.025 / -0.049 | +0.000 / -0.012 / -0.027 | +0.170 / +0.127 / -0.188 | |
| worst abs_error_lsb, 4 to 28 nA | 1 | 1 | 1 | at most 1 LSB |
| t_r_us at 16 nA | 34.11 | 49.87 | 21.32 | |
| least rate_sps, 4 to 28 nA | 444 | 304 | 707 | at least 225 S/s |
| t_conv_us at 16 nA, reset release to first valid | 1317 | 1897 | 860 | |
| highest input ramp / tail source-drain at 16 nA | 0.447 V / 649 mV | 0.553 V / 217 mV | 0.328 V / 936 mV | |
| total power at 32 nA (analog + logic) | 0.904 uW (0.785 + 0.119) | | | at most 1.3 uW |
| start-up time | 288 us | 331 us | 188 us | at most 1000 us |
| ratio_error_lsb at 16 nA, 16 mismatch samples | -0.23 to +0.41 | | | word error at most 1 LSB |

Every test point sits on a code edge, so an analog count a few hundredths below n reads n - 1 and
gives an abs_error_lsb of exactly 1. ratio_error_lsb, taken before the floor, shows the margin.

The table above predates the comparator bias on rhigh, whose Widlar sources make the comparator
current follow 1/R. `make crossings` writes results/crossings.txt with that bias: the convert bench
at 16 and 28 nA with trim code 4 at the three corners and at six crossings of the MOS, passive,
supply and temperature ranges (analysis/crossings.toml), and the tripgen and steering benches at the
same corners. There ratio_error_lsb lies between -0.31 (`ff`, wcs passives, 1.32 V, 70 C, 28 nA)
and +0.30 (`ss`, bcs passives, 1.08 V, 0 C, 16 nA), inside the 0.35 LSB budget of the delay
residual.
The model rows, the logic bench, the reset test and the flow are not built yet and stand in
`signoff/pending`, so the last line of `signoff run` is SIGNOFF OPEN.

One converter transient (the convert bench at 16 nA, typical, with the control cosimulated) took
272 CPU seconds, 4.5 minutes, on this machine (ngspice timed alone, with the sign-off run's deck).
The budget is 4 minutes. The 300 us of settling before reset accounts for most of the excess, and
the item stands in `signoff/pending`. The whole `signoff run` took 31.5 minutes and 178 CPU minutes
on 8 cores.

## Tools

The project needs the tools of an IHP SG13G2 analog flow on the PATH: ngspice 45 with the kit's
PSP models under `$PDK_ROOT/ihp-sg13g2`, Verilator and ngspice's vlnggen script for the
cosimulated control, Yosys for the control's mapped netlist, Python 3.11 with numpy and pytest,
and `signoff`, which runs every bench at the corners and holds each figure to the specification.
The specification names scipy too, and no code here imports it, so it is not installed. Only a
report whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list, `signoff/pending`, which `.ci/run` prints.

## Use

On a fresh clone:

```
make demo    # builds the cosimulated control, then one conversion at 16 nA, typical, and prints the code
make test    # pytest, then signoff run on each configuration in signoff/ (what .ci/run calls)
```

Longer runs, recorded rather than run in CI:

| Target | Run |
|---|---|
| `make trim` | every trim code at 16 nA, typical, and writes benches/trim_code.inc |
| `make overrange` | convert at 0, 100 nA and 1 uA, typical, into results/overrange.txt |
| `make mismatch28` | convert at 28 nA, typical, 16 mismatch samples, into results/mismatch28.txt |
| `make crossings` | convert at 16 and 28 nA, tripgen and steer at the three corners and the six crossings of analysis/crossings.toml, into results/crossings.txt |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block: steer, comparator, tripgen, bias, core, maznanocount |
| rtl/ | conversion control `ctrl` and its cosimulation wrapper |
| benches/ | ngspice decks of the converter and its blocks |
| analysis/ | extraction of codes, periods and ratio error, and the command benches |
| sizing/ | gm/ID, comparator delay and mirror matching sweeps, with their generated tables |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
| tests/ | pytest tests, with the inputs they read in tests/cases/ and planted faults in tests/faults/ |
