# truscale

truscale is a gm/ID sizing engine together with the companding switched-capacitor integrator that it sizes, on SKY130 at a 1.5 V supply. The integrator is the input stage of a receiver's channel filter that switches its own gain (0, 6 or 12 dB) instead of relying on an AGC in front of it. The first cell is the op-amp `opamp`, a fully differential two-stage Miller amplifier with a pfet-input first stage, a cascoded second stage and continuous-time common-mode feedback with a slow trim that holds the output common mode under device mismatch (see `doc/opamp.rst`). Its sizes in `sizes/opamp.toml` are written by the sizing engine (`truscale size opamp`) for the network of `sizes/opamp_network.toml`, and an Hdl21 generator turns them into the schematic netlist and the bench values (the network capacitors and the length of the trim's steering resistor).

## Building and testing

Two commands cover the normal work:

| command | result |
|---|---|
| `make` | sizes the op-amp with the engine (`truscale size opamp`), writes its sizes, netlist and bench values under `build/rebuilt` and draws the layout from the committed sizes, all into `build/` |
| `make test` | builds the device tables if they are out of date, runs pytest, the proof (`truscale proof`) and the engine's prediction check (`truscale check opamp`), then `signoff run signoff/opamp.toml` in the CI form |

`make netlist`, `make layout`, `make tables`, `make proof`, `make engine`, `make views`, `make engine-check` and `make venv` run the parts on their own, `make update` copies the engine's sizes and the views generated from them over the committed ones (signoff holds the committed copies to the ones CI builds), and `make signoff-release` and `make release` run the release form (below). `make tables` sweeps every device, L and corner in ngspice into `build/tables/` (`doc/tables.rst`), and `make plots` draws the pictures of `doc/tables.rst` from them. Every Python step uses the project's venv in `.venv`, which `make venv` creates with `python3.11` and fills with `pip install -e '.[test]'` (`make plots` adds matplotlib). `PDK_ROOT` defaults to `/opt/pdk`. CI runs `.ci/run` from a fresh clone, which checks the tools, builds the venv and the device tables and runs `make` and `make test`.

`signoff` is the sign-off tool of the machine. It is installed there and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` exits 0 when everything that fails is listed in `signoff/pending`. `make test` then passes although the block is still open.

## Sign-off forms

Every configuration in `signoff/` runs in two forms, chosen by the variable `form`. The corners of each form are locked (`NAME.ci.limits.toml`, `NAME.release.limits.toml`), and the project's own corners and rows for each form are in `NAME.ci.own.toml` and `NAME.release.own.toml`. Each form writes its own report folder, `build/signoff/NAME-ci/` or `build/signoff/NAME-release/`.

| form | command | what it runs |
|---|---|---|
| CI (default) | `signoff run signoff/opamp.toml` | tt_room, ss_cold, ff_hot, sf_cold and fs_hot, the passive corners and low-supply crossings that hold a row's worst figure or that a fault needs |
| release | `make signoff-release` (`signoff run signoff/opamp.toml -D form=release`) | all 15 corners, three passive corners and every low-supply crossing at the four extremes |
| release cut | `make release` (the same with `--release`) | the release form, where nothing may stay open |

A row that fails only in the release form is listed in `signoff/pending` as `opamp-release:spec:ROW`. `doc/budget.rst` gives the CI time budget and what each form costs.

Times on this project's 8-core machine, from a clean clone with an empty `HOME`:

| run | 8 cores | pinned to 2 cores (`taskset -c 0,1`) |
|---|---|---|
| `.ci/run` whole, CI form without the mismatch rows (66696b0) | 242 s | 438 s |
| `.ci/run` whole, CI form with the mismatch rows | 254 s (c4dec8b) | 765 s (eea06af) |
| `.ci/run` whole, with the slow trim | 315 s (e6b89b6) | 749 s (6230391) |
| `.ci/run` whole, with the device tables (d1d1323) | 417 s | 1010 s |
| of which `make tables` | 54 s | 143 s |
| of which pytest | 60 s | 64 s |
| of which spec checks | 180 s | 538 s |
| of which faults | 82 s | 216 s |
| `.ci/run` whole, with the companding equations and the proof | 283 s (f6f4dad) | 713 s (089cf6d) |
| `.ci/run` whole, with the engine's op-amp sizing and prediction check | not run | 816 s (a78fc3b) |
| `.ci/run` whole, with the engine's bias-charge and loop-gain steps | 406 s (1e645ba) | 900 s (38fcc18, release form on the other cores) |
| `.ci/run` whole, with the engine's wider pfet fingers and the 1.425 V crossings | 532 s (623a722, six cores) | 1006 s (0a49577, trial runs on the other cores) |
| `.ci/run` whole, with the cell rebuilt from the engine's sizes | not run | 1528 s (d777495) |
| release form, engine-sized cell | 888 s (19d246a, six cores, beside a pinned CI run) | not run |
| release form (`make signoff-release`), not in CI | 385 s (cc8a539) | not run |
| `make tables` from empty, whole process (d2f0653) | 61 s | 157 s |

The "of which" rows are those of the runs of commit d1d1323, which had the machine to themselves. Four ngspice runs of a design study shared the machine during the first minute of the 8-core run of commit 66696b0. The pinned run of commit eea06af had the release form beside it on the other six cores, where that release run took 475 s. The release run of commit 8024475 took 517 s while a design reviewer's ngspice runs shared the machine on up to three cores. The 8-core runs of commits e6b89b6 and cc8a539 and the pinned run of commit 6230391 had the machine to themselves too. The op-amp did not change between commits 6230391 and d1d1323, but its spec checks and faults took 538 and 216 s pinned against 500 and 158 s before, so the two-core times vary by about 15 % from run to run. With the slow trim both forms of the op-amp end in `SIGNOFF PASS`. The runs of commits f6f4dad and 089cf6d had the machine to themselves, and `doc/budget.rst` gives the stages of the pinned one. The pinned run of commit a78fc3b shared the machine with a grid-search benchmark on one of the other cores, and `doc/budget.rst` gives its stages too.

## Netlist generator

`truscale netlist opamp` (or `python -m truscale netlist opamp`) reads `sizes/opamp.toml`, checks it and writes `netlist/opamp.spice` and `benches/opamp_network.inc`. Both files are committed and name their generator in the first line. A missing or malformed value stops the command with a message naming the table and key, and nothing is written. For example, `w = "abc"` under `[device.xp1]` gives:

    truscale: sizes/opamp.toml: [device.xp1] w: expected a positive number, got 'abc'

The sizes file holds `kit = "sky130"`, a `[network]` table of bench capacitors in fF and one `[device.<instance>]` table for every instance of the topology:

| device | keys |
|---|---|
| transistor | `kind`, `w` (um, per finger), `l` (um), `nf` (parallel fingers) |
| poly resistor (high_po, xhigh_po) | `kind`, `l` (um), the width being fixed by the kind |
| MIM capacitor | `kind`, `w`, `l` (um) |

Every device is an instance of the sky130-hdl21 module for its kind. That holds for the poly resistors and the MIM capacitors too, and no plain SPICE line stands in anywhere. The netlister writes each one as a call of the kit's subcircuit and puts an `x` in front of the instance name (`xxp1` for `xp1`). Transistor fingers go out as the per-finger width with `m`, the form that LVS matches against the extracted layout:

    xxp1
    + o1p inp tail vdd
    + sky130_fd_pr__pfet_01v8_lvt
    + w='8' l='0.7' nf='1' ad=... mult='1' m='12'

The kit's junction formulas (`ad`, `as`, `pd`, `ps`) and its other defaults come along, and the kit's netgen setup leaves them out of the comparison (as it does the `mf` of the MIM capacitors). If LVS needs another finger form, `device_params` in `truscale/opamp.py` is the one place to change.

`benches/opamp_network.inc` carries the `[network]` capacitors as `.param` lines in farads (`cs`, `cia`, `cib`, `cd`, `cnext`) and the trim's steering resistor length `trim_l` in um, which the mismatch bench copies to read the trim's full-scale drop. Cos appears there as `coffset`, because ngspice reads `cos` in an expression as the cosine function.

## Companding equations and the proof

The engine carries the integrator's feedback factor and loads in the paper's form (equations 1 to 8 of "Syllabic companding switched-capacitor baseband filter for WLAN 802.11a/g", section III) and in the form of our own network, with every phase, gain state and update cycle, the op-amp's input capacitance and the parasitics (`doc/engine.rst`). `truscale proof` recomputes the paper's power figures from Cs = 500 fF and CI = 2.5 Cs and prints them beside the paper's values. It exits with status 1 when a figure lies more than 3 % from the paper's, and `make test` runs it. `truscale feedback --cin 250` prints beta and the load of every configuration for the `[network]` table of `sizes/opamp.toml` with an op-amp input capacitance of 250 fF per side (`--cpx`, `--cpa` and `--cpo` add parasitics), and the Cos that makes beta equal in both phases. A negative, zero or missing capacitor stops either command with a message that names it:

    truscale: cs: expected a positive capacitance in fF, got -500.0

## Op-amp sizing

`truscale size opamp` (`make engine`) sizes the op-amp's signal path from the device tables for the network of `sizes/opamp_network.toml` and writes a complete sizes file to `build/rebuilt/sizes/opamp.toml`, whose first line names its generator. `make` then generates the netlist and the bench values from it under `build/rebuilt`, and `make update` copies the three over the committed `sizes/opamp.toml`, `netlist/opamp.spice` and `benches/opamp_network.inc`; signoff's `[[rebuilt]]` holds the committed copies to what CI builds, so the cell is drawn from the engine's sizes. It picks the lengths, the pair's gm/ID, Cc and the two stage currents so that settling (in the normal phi2 states), phase margin, loop gain (in the op-amp's bench networks), supply current, the start-up charge of the ibias line, headroom and the nulling branch hold at their worst case among the 15 corners and the four 1.425 V crossings, each with the passives nominal, low and high, and prints each worst case, the engine's sizes beside those of `sizes/opamp.toml` (`--beside`), its predictions and its own run time. The pfets are drawn in fingers of 8, 12 and 10 um (pair, cascode, sources) and the nfets of 5 um, the auxiliary copies (replica, error-pair tail) by width at their intended ratios, and the pair in multiples of four fingers, as the layout draws it. A requirement that it cannot meet stops it with the requirement and the case, and nothing is written:

    truscale: no lengths meet every requirement; the last tried gave: no second-stage current from 0.4 to 2.6 times the first guess works; settling: 2 ns is not reached at fs_hot_rhi_chi_vdd_1.425

`--lengths` fixes the lengths, `--settling-ns`, `--phase-margin-deg`, `--loop-gain-db` and `--supply-ma` replace the targets, and `--grid-search` runs a plain grid search over the same tables afterwards and prints the ratio of the run times. `truscale check opamp` (`make engine-check`) simulates the engine's own test amplifier in ngspice at tt_room and fs_hot and holds gm of each device, GBW and the second pole to the predictions within 25 %. It ends with `prediction check: PASS` or `prediction check: FAIL` and exits with status 1 on a failure. `truscale predict opamp --sizes FILE --case CASE` prints the engine's predictions for any sizes file in the networks of the op-amp's own benches. The cell is still drawn from the hand sizes. `doc/engine.rst` describes the model, the method and the figures.

## Device tables

`truscale tables` (`make tables`) sweeps nfet_01v8_lvt, pfet_01v8_lvt and nfet_03v3_nvt at six lengths each and at the 15 corners of the integrator's specification, one single-threaded ngspice run per table spread over the cores, and writes 270 compressed CSV tables to `build/tables/`. The whole set also holds the engine's two bias diodes at their own finger widths and `passives.csv`, the kit's poly resistors and MIM capacitor at every passive corner and temperature. `--width` and `--length` build tables of another finger width or length. It prints a line per table with its run time and the total, and keeps the tables that are newer than their inputs. `truscale.lookup.Tables` reads them back and returns any column (gm/ID, ID/W, fT, gain, the capacitances and more) at a VGS or a gm/ID, a VDS and a VSB, or the worst corner of a column. A point outside the sweep, a missing or garbled table and a table of another device stop with an error. `doc/tables.rst` describes the grid, the columns and the check against a separate simulation.

## Tools

| tool | version |
|---|---|
| ngspice | 45 |
| Magic | 8.3.629 |
| netgen | 1.5.321 |
| KLayout | 0.30.8 |
| Python | 3.11.7 |
| Hdl21, sky130-hdl21 | 7.0.0 |
| numpy | 2.4.6 |
| scipy | 1.17.1 |
| pandas | 3.1.2 |
| pytest | 9.2.0 |
| matplotlib (`make plots` only) | 3.11.2 |

Every Python package was installed from PyPI, so none needs a stand-in. The models are the SKY130A ones under `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`.

## Repository

| path | contents |
|---|---|
| `truscale/` | the engine and the netlist generators (`sizes.py`, `kit.py`, `opamp.py`, `tables.py`, `lookup.py`, `passives.py`, `equations.py`, `network.py`, `proof.py`, `amplifier.py`, `sizing.py`, `testamp.py`, `cli.py`) |
| `sizes/` | device sizes and network capacitors, one TOML file per cell |
| `netlist/` | generated schematic netlists |
| `layout/` | Magic Tcl layout generators |
| `benches/` | ngspice testbenches and the generated network values |
| `signoff/` | signoff configurations, the locked limits and `pending` |
| `doc/` | design notes, and the script that draws the table plots |
| `tests/` | pytest, with `cases/` (our inputs), `fixtures/` and `faults/` |
| `.ci/run` | the CI entry |
| `build/` | everything built, not committed |
