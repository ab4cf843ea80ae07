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
           [ bias ] -- i_h to vth_hi_r, comparator bias, vcasn
```

## Results

Figures are from schematic runs (no layout yet) with junction areas and estimated wire loads, trim
code 4, from the runs named in the last column. The full table of every row and corner is the
report of the sign-off run, `build/signoff/maznanocount/spec/table.md`.

| Figure | tt | ss_cold | ff_hot | Specification | Run |
|---|---|---|---|---|---|
| code at 4 / 16 / 28 nA | | | | 4 / 16 / 28, within 1 LSB | `signoff run`, convert |
| abs_error_lsb at 16 nA | | | | at most 1 LSB | `signoff run`, convert |
| ratio_error_lsb at 16 nA | | | | | `signoff run`, convert |
| t_r_us at 16 nA | | | | | `signoff run`, convert |
| rate_sps at 16 nA | | | | at least 225 S/s | `signoff run`, convert |
| t_conv_us at 16 nA | | | | | `signoff run`, convert |
| highest ramp / tail source-drain at 16 nA | | | | within the pair's range | `signoff run`, convert |
| total power at 32 nA | | | | at most 1.3 uW | `signoff run`, power |
| analog / logic power | | | | | `signoff run`, power |
| start-up time | | | | at most 1000 us | `signoff run`, startup |

One converter transient (a conversion at 16 nA, typical, with the control cosimulated) takes
3.5 CPU minutes on this machine, against a budget of 4.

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
