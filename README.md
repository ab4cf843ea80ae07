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

The core (comparator pair, both integrating capacitors and the trip-point generator) is drawn by
layout/core.py and simulated from its Magic extraction with capacitance. The steering cells and the
bias stay schematic, with junction areas and estimated wire loads. Every figure below comes from
one run of `.ci/run` on a clean clone (`signoff run` on signoff/core.toml and
signoff/maznanocount.toml), with trim code 4. That run writes the full table of every row and corner
to `build/signoff/maznanocount/spec/table.md` and `build/signoff/core/spec/table.md`.

| Figure | tt | ss_cold | ff_hot | Specification |
|---|---|---|---|---|
| code at 4 / 16 / 28 nA | 3 / 15 / 27 | 3 / 15 / 27 | 4 / 16 / 28 | within 1 LSB of 4 / 16 / 28 |
| ratio_error_lsb at 4 / 16 / 28 nA | -0.007 / -0.072 / -0.046 | -0.018 / -0.064 / -0.046 | +0.132 / +0.084 / +0.076 | |
| worst abs_error_lsb, 4 to 28 nA | 1 | 1 | 0.13 | at most 1 LSB |
| t_r_us at 16 nA | 35.93 | 52.39 | 22.42 | |
| least rate_sps, 4 to 28 nA | 422 | 289 | 672 | at least 225 S/s |
| change of T_R from 4 to 28 nA (window bench) | 0.08 % | 0.20 % | 0.74 % | project row, at most 1 % |
| ratio error of the free-running loops around the core, 16 nA | -0.082 | -0.068 | +0.069 | at most 1 LSB |
| total power at 32 nA (analog + logic) | 1.101 uW (0.906 + 0.195) | | | at most 1.3 uW |
| start-up time | 287 us | 317 us | 220 us | at most 1000 us |
| ratio_error_lsb at 16 nA, 16 mismatch samples | -0.224 to +0.181 | | | word error at most 1 LSB |

The core is clean in KLayout DRC (main and maximal decks) and matches its schematic in netgen LVS,
and the planted layout fault (the input pair's well tied to `vdd`) fails LVS. Every test point sits
on a code edge, so an analog count a few hundredths below n reads n - 1 and gives an abs_error_lsb
of exactly 1. ratio_error_lsb, taken before the floor, shows the margin.

The power row alone was run again with `signoff sim signoff/maznanocount.toml power --corner tt`
once the control's figure came from its routed netlist, and again once that netlist's activity came
from a gate-level run, which gave the logic power below. The control is run through the kit's stock
OpenROAD flow (`make flow`, with flow/config.mk and flow/ctrl.sdc), which synthesizes, places,
builds the three clock trees, routes and extracts `ctrl` into build/flow. Each of `cmp_i`, `cmp_r`
and `clk` is constrained at its fastest rate (1, 20 and 30.5 us), the three are asynchronous to each
other, and every delay is derated by 5 %. The flow bench times the routed netlist with its SPEF again
in OpenSTA, at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty in one run, and
fails when any of the three clocks has no timed endpoint. OpenSTA reads the Liberty under
`$PDK_ROOT` (revision 0.1.4), while the flow sizes and repairs with its platform's copies (0.1.3). The flow's own `make lvs` fails as
installed and is not run.

| Figure of the routed control | Value | Limit |
|---|---|---|
| detailed-route DRC and antenna violations | 0 | 0 |
| worst setup slack | 749.3 ns (`park_i` output, slow) | at least 0 |
| worst hold slack | 0.123 ns (`toggle_sync`, fast) | at least 0 |
| timed endpoints, each check and corner | 64 | |
| logic power at 32 nA, typical | 0.195 uW (0.062 uW leakage, 0.114 uW internal, 0.020 uW switching) | plan budget 0.1 uW |

The logic power is OpenSTA's report on the routed netlist with the typical Liberty (1.2 V, 25 C)
and the activity of a gate-level run. The power bench measures the comparator rates in the window
of its converter run on the extracted core (26.98 kHz at `cmp_i`, 27.85 kHz at `cmp_r`). The final
netlist of the flow then runs in Icarus with the kit's cell models and SDF delays from the typical
Liberty, driven by tb/ctrl_tb.sv with the logic bench's loop timing at 32 nA and typical, each loop
period set to its measured rate, `clk` at 32.768 kHz and `en` high. Four conversions follow the
reset, the testbench checks their words against the model, and tb/ctrl_dump.sv dumps the control's
nets and cell ports from the first release of `park_i` to the last stored word (4.96 ms).
OpenSTA reads this VCD and fails unless it annotates every pin of the netlist (1002 pins), because
with `en` and `rst_n` static a pin left to its propagation would get next to no activity. It takes
the activity of clock-network pins from the clocks, so these are created at the rates and duty
cycles that the ports show in the dump (25.73 kHz at `cmp_i`, lower than the loop's rate because the
loop is parked between windows, 27.95 kHz at `cmp_r` and 32.79 kHz at `clk`). The flip-flops draw
0.094 uW of internal power and the clock trees 0.036 uW. The final netlist holds no fill, decap or
tap cells, which the flow keeps out of its Verilog, and no tie or antenna cells, which would run on
the kit's own models. The figure is above the plan's budget and stands in `signoff/pending`. The
gate-level run and the OpenSTA power run together took 0.78 CPU seconds in the power bench. The flow
took 212 to 265 CPU seconds from clean in three runs (`make flow` under `/usr/bin/time`, two
threads, other jobs sharing the machine), most of it in the pin access of global and detailed
routing, and each OpenSTA timing run takes under half a CPU second.

`make crossings` (results/crossings.txt, extracted core) runs the convert bench at 16 and 28 nA at
the three corners and at six crossings of the MOS, passive, supply and temperature ranges
(analysis/crossings.toml). There ratio_error_lsb lies between -0.315 (`ff` MOS, `wcs` passives,
1.32 V, 0 C, 16 nA) and +0.294 (`ss` MOS, `bcs` passives, 1.08 V, 0 C, 16 nA), inside the 0.35 LSB
budget of the delay residual. `make mismatch28` (results/mismatch28.txt) was run on the schematic
core before the rhigh bias, and gave 0.169 LSB sigma at 28 nA with every word within 1 LSB.

The conversion control is checked by the logic bench, whose figures come from one `signoff sim
signoff/maznanocount.toml logic` rather than from the `.ci/run` above. It runs rtl/ctrl.sv and its
netlist mapped on sg13g2_stdcell (with SDF delays from the typical Liberty) in Icarus against the
words of the control's event-level model, with loop timings taken from the transistor periods at the
three corners. The rows logic_bench and logic_reset were met: 0 failures over 34 cases and 156 words
on each of the RTL and the mapped netlist, and 0 unknown outputs after a reset from unknown inputs.
The run took 5.6 CPU seconds (`/usr/bin/time` on `signoff sim`), against a budget of 2 CPU minutes.
On the mapped netlist, an input edge 100 ps ahead of the window's last reference edge is missed by
the counter snapshot, so each of those words is one count low, which the bench accepts. A parking
edge 100 ps ahead of a reference edge delays the start by one reference period and leaves the word
exact. The planted logic fault (tests/faults/ctrl_overflow_not_sticky.patch), applied to a copy,
gives 8 failures.

The model rows are not built yet and stand in `signoff/pending`, so the last line of
the converter's `signoff run` is SIGNOFF OPEN. The core configuration ends in SIGNOFF PASS.

One converter transient on the extracted core (the convert bench at 16 nA, typical, with the control
cosimulated) took 245 CPU seconds, measured with `/usr/bin/time` on `signoff sim` while other runs
shared the machine. The budget is 3 CPU minutes, and the item stands in `signoff/pending`. The
schematic transient had taken 163 CPU seconds on an idle machine. The whole `.ci/run` took
21.9 minutes and 125 CPU minutes on 8 cores.

## Tools

The project needs the tools of an IHP SG13G2 analog flow on the PATH: ngspice 45 with the kit's
PSP models under `$PDK_ROOT/ihp-sg13g2`, Verilator and ngspice's vlnggen script for the
cosimulated control, OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys, OpenROAD and OpenSTA
(`sta`) for the routed control, Icarus Verilog 13 for the control's testbenches, KLayout with its
Python module for the kit's PCells, Magic and netgen for extraction and LVS, Python 3.11 with numpy,
pytest and gdstk, and `signoff`, which runs every bench at the corners and holds each figure to the
specification.
The specification names scipy too, and no code here imports it, so it is not installed. Only a
report whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list, `signoff/pending`, which `.ci/run` prints.

## Use

On a fresh clone:

```
make demo    # builds the cosimulated control, the core layout and the routed control, then one
             # conversion at 16 nA, typical, and prints the code
make test    # pytest, then signoff run on each configuration in signoff/ (what .ci/run calls)
```

Longer runs, recorded rather than run in CI:

| Target | Run |
|---|---|
| `make trim` | every trim code at 16 nA, typical, and writes benches/trim_code.inc |
| `make overrange` | convert at 0, 100 nA and 1 uA, typical, into results/overrange.txt |
| `make mismatch28` | convert at 28 nA, typical, 16 mismatch samples, into results/mismatch28.txt |
| `make crossings` | convert at 16 and 28 nA on the extracted core, and the tripgen, steer and comparator benches, at the three corners and the six crossings of analysis/crossings.toml, into results/crossings.txt |
| `make layout-png` | draws the core and renders doc/core_layout.png |
| `make logic` | the logic bench by hand, into build/logic/bench; `make logic-case` reruns one case |
| `make logic-power` | the gate-level activity run and the OpenSTA power of the control alone, at the comparator rates in `LOGIC_RATES` (Hz), into build/logic_power |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block: steer, comparator, tripgen, bias, core, maznanocount |
| layout/ | the gdstk script that draws the core into build/layout/core.gds, and its picture renderer |
| rtl/ | conversion control `ctrl` and its cosimulation wrapper |
| tb/ | the control's self-checking testbench, its reset test and the dump of its gate-level activity run |
| model/ | loop timing record, the control's event-level model and the testbench's case files |
| flow/ | design configuration and constraints of `ctrl` for the stock OpenROAD flow, and the OpenSTA scripts of its timing and power |
| benches/ | ngspice decks of the converter and its blocks |
| analysis/ | extraction of codes, periods and ratio error, and the command benches |
| sizing/ | gm/ID, comparator delay and mirror matching sweeps, with their generated tables |
| signoff/ | the converter and core configurations, their locked limits and the pending list |
| results/ | recorded runs of the make targets, each with the command that generated it |
| mk/ | make rules of the cosimulated control, the layout, the flow and the recorded runs |
| doc/ | design review table, design notes and the core's layout picture |
| tests/ | pytest tests, with the inputs they read in tests/cases/ and planted faults in tests/faults/ |
