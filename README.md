# gwafir

gwafir is a receive-side continuous-time FIR (CT-FIR) crosstalk canceller for a 2 Gb/s-per-lane
single-ended die-to-die link between chiplets on an organic package, in SKY130 at 1.8 V ±5% over
−40 to 125 °C. The lane has a forwarded 1 GHz clock and samples at half rate. Four signed
multipliers share one resistive summing node: the cursor, a post-cursor tap behind a one-UI CML
delay line, and left and right far-end-crosstalk (FEXT) taps. The FEXT taps are fed from the
neighbouring lanes through CR differentiators, because microstrip FEXT is the derivative of the
aggressor's edge. The multipliers port the low-voltage signed CT-FIR multiplier of "A Low Voltage
CMOS Multiplier for High Frequency Equalization" (Abbott, Plett and Rogers, sect. II–III) from
1.2 V 0.13 µm CMOS. Each is four binary-weighted degenerated cascode stages under a 5-bit
sign-magnitude word, with a swap switch for the sign.

Status: the whole lane runs as transistors (schematics) and carries PRBS7 error-free at the
typical, slow and fast corners on hand-chosen codes. The logic (training), the bit-by-bit model
and the drawn summer are not built yet; each stands in `signoff/pending`.

## Block diagram

```
 TX (bench)               package: 25 mm coupled microstrip, RLGC (channel/)          RX lane (cells/lane.spice)
 PRBS7 -[sst_drv]--+==================================+-- pad_v  -[rx_term]
 neighbour L 50 ohm+== coupled: FEXT ~10% of swing ===+-- pad_l  -[rx_term]
 neighbour R 50 ohm+==================================+-- pad_r  -[rx_term]
 1 GHz -[sst_drv]--+========= clock, matched ========+-- pad_ck -[rx_term]
                                                        [vref_gen]  [bias_gen]: vbn vcas vcm vcms
 pad_v  -[rx_in]-+------------------------------[mult c ]-+
                 +-[dly_line 1 UI, load code ld]-[mult p ]-+ summing node sump/sumn
 pad_l  -[rx_in]---[cr_diff]--------------------[mult fl]-+ (summer: RL, CMFB to vcms)
 pad_r  -[rx_in]---[cr_diff]--------------------[mult fr]-+
                                                          |-[slicer even, ck ]--+
                                                          |-[slicer odd,  ckb]--+-[demux 1:8]- w[7:0], e[3:0] @ 250 MHz
                                                          |-[slicer error, ck ]--+
                                                              ^ threshold [ladder, code t]
 pad_ck -[clk_rx, self-referenced]-[clk_dly, 5-bit code cd]-[clk_buf]- ck/ckb 1 GHz, ck500, ck250, ck125
```

## Results

Figures from the transistor schematics (ngspice on the kit's models; no block is drawn yet).
"Run" names the bench and corner; each is made by `make bench B=NAME CORNER=tt` or
`make lane CORNER=tt`. The lane figures come from one transient of 80 ns (162 bits sent; bits
compared after the lane has settled), with both neighbours switching. A short run proves no low
error rate: the count of bits simulated is given with each PRBS figure.

| figure | limit | value | corner | run | from |
|---|---|---|---|---|---|
| PRBS7 bit errors, at the demux outputs (prbs_tt, prbs) | 0 | 0 of 136 bits at each corner | tt, ss_hot, ff_cold | lane | schematic |
| PRBS7 bits compared, after settling (prbs_tt_bits, prbs_bits) | ≥ 127 | 136 | tt, ss_hot, ff_cold | lane | schematic |
| summing-node eye height, neighbours switching | ≥ 120 mV (summer extracted) | 175.3 / 153.2 / 206.3 mV | tt / ss_hot / ff_cold | lane | schematic |
| summing-node eye width | ≥ 0.55 UI | 0.936 / 0.924 / 0.936 UI | tt / ss_hot / ff_cold | lane | schematic |
| energy, driver + receiver + clock path | ≤ 55 pJ/bit | 36.0 pJ/bit | tt | lane | schematic |
| vref against the loaded mid-level (DR2) | ±25 mV | −2.6 mV | tt | lane | schematic |
| multiplier steps that do not rise, each tap | 0 | 0 | tt, ss_hot, ff_cold | mult | schematic |
| multiplier linearity error | ≤ 5% | 0.08% worst | tt, ss_hot, ff_cold | mult | schematic |
| multiplier linearity in mismatch, 20 samples | ≤ 5% | 0.35% worst | tt | mult | schematic |
| summer bandwidth at maximum codes | ≥ 1.4 GHz (ss_hot, extracted) | 1.45 GHz | ss_hot | summer | schematic |
| training, crosstalk eye, model agreement | see the specification | not built | | | |

The lane runs on hand-chosen codes (`benches/lane_codes.txt`) until the logic trains them; the
rows that ask for the summer extracted are met here on its schematic only. Every row and part
still open stands in `signoff/pending`.

The datasheet ([doc/datasheet.md](doc/datasheet.md)) has every figure per corner, the pins, and
what changed from the 1.2 V design. Every design-review finding, with its severity, its fix and the
run that shows it, stands in one table, [doc/design_review.rst](doc/design_review.rst); design
failures and their fixes are in [doc/failures.md](doc/failures.md).

## Sign-off

The project needs the machine's sign-off command `signoff` (read `signoff help`). It is the
project's sign-off: the project writes no runner, parser or judge of what it checks. Only a last
line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed stands in
`signoff/pending`, which CI prints on every run.

- `signoff/gwafir.limits.toml`: the locked rows of the specification (a copy of the lock).
- `signoff/gwafir.toml`: the leaf blocks, the benches and the project's own rows (design-review
  findings and block budgets).
- `signoff/pending`: every row not yet met, and every part not yet built, each with its reason.

## Use

```
make                 # build the measurement programs (tools/)
make test            # their tests
make lane CORNER=tt  # the transistor lane at one corner (about 7 CPU-minutes)
make bench B=summer CORNER=ss_hot
make check           # the tests, then `signoff run` on each configuration in signoff/, then the pending list
make cells           # regenerate the generated cells (ladder, clk_dly, mult) from cells/gen/*.cpp
make plots           # doc/channel_loss.png and doc/eye_tt.png from a channel run and a lane run
bash .ci/run         # what CI runs: installs what the project uses, then make and make check
```

Tools used: ngspice 45, g++ (C++17), GNU make, bc, gnuplot (plots), and `signoff`. The kit is
SKY130 under `$PDK_ROOT`.

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | the blocks, one SPICE subcircuit a file (`lane.spice` is the lane's top level). The ladder, the clock delay and the multiplier repeat one structure and are still written by C++17 programs in `cells/gen/` (`make cells`); the rest are hand-written |
| `channel/` | the package channel models (coupled 25 mm microstrip, RLGC) |
| `benches/` | ngspice decks of the blocks and the lane's command bench (`lane.sh`, `lane.sp`); `benches/standin/` holds the behavioural stand-ins that first closed the lane |
| `tools/` | C++17 measurements (eye, PRBS compare, energy, levels, linearity, pulse check) |
| `tests/` | the measurements' tests (`tests/tools/`), own inputs (`tests/cases/`), outside files (`tests/fixtures/`, none yet), planted bugs (`tests/faults/`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | every document of the project (below) |

In `doc/`:

- [datasheet.md](doc/datasheet.md): pins of the lane and of the controller, training, figures per
  corner with their runs, energy per block, what changed from the 1.2 V design.
- [design_review.rst](doc/design_review.rst): the one table of every design-review finding
  (failing case, severity, fix, the run that shows it, status).
- [failures.md](doc/failures.md): each design failure, with its cause and fix.
- [channel_loss.png](doc/channel_loss.png) (the channel bench, `make channel`) and
  [eye_tt.png](doc/eye_tt.png) (the lane bench at tt, schematic), made by `make plots` with the
  gnuplot scripts in `doc/plots/`.

The architecture adds, as they land: `rtl/` (the controller `gwafir_ctrl`, SystemVerilog),
`model/` (the bit-by-bit C++17 model around the Verilated controller), `flow/` (the controller's
OpenROAD flow script) and `layout/summer.py` (the drawn summer, klayout.db).
