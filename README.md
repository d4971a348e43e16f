# Sitvane

Sitvane sizes the inductively degenerated cascode LNA by the figure-of-merit method of the one-stage LNA reference (Design Optimization of a One-Stage Low Noise Amplifier below 20 GHz in 65 nm CMOS Technology, sections II and III). We prove it on `lna24`, a 2.4 GHz LNA tile in IHP SG13G2 for a sub-milliwatt wake-up receiver, built from 1.2 V `sg13_lv_nmos` devices.

The sizer is built. From the device tables of every corner it chooses the finger count, the gate bias, Cex, Lg, Ls, the load inductor and Rload of the stage for the worst of the 13 corners, sets the bias's reference resistor for the supply current it spends, and writes them to `sizing/lna24.toml`. The cells are written from that file. `lna24_core`, the cascode pair M1 and M2, each 29 fingers of 2 um by 0.13 um with `rfmode=1` in the present sizing, is drawn and passes the DRC, LVS and extraction checks of `signoff run`. The tile `lna24`, with its bias, power-down, Rload, Cex and Cdc, is a netlist so far, and signoff runs its supply, start-up, sparam, stability, gain, noise, compression and two-tone benches on the schematic. The run as a whole ends in SIGNOFF OPEN, because the tile layout does not exist yet. `doc/sizer.rst` describes the sizer and its prediction at every corner, `doc/bias.rst` the bias and its current over the corners, `doc/benches.rst` the small-signal benches and their results, `doc/large_signal.rst` the compression and two-tone benches, and `doc/characterisation.rst` the device table. Everything that is still open stands in `signoff/pending`.

## Getting started

On a fresh machine of the project's kind, these two commands do all the set-up. Each makes the Python environment in `.venv` first, and `make test` also builds every layout and netlist from source before it runs.

| Command | What it does |
|---|---|
| `make size` | The main job. Sizes the 2.44 GHz stage for the worst of the 13 corners from the committed device tables, prints the chosen point, and writes `sizing/lna24.toml`, `sizing/lna24_sized.sp` and `sizing/lna24_external.sp`. It then predicts the sized tile at the 13 corners and writes `sizing/lna24_prediction.csv`. |
| `make test` | Runs the project's tests. CI calls it from `.ci/run`. |

`make signoff` builds the tile's views from the sizing file and signs them off with `signoff run signoff/lna24.toml`, then prints the open items. CI runs it after the tests. `make build` only writes the views, into `build/gds/`, `build/cells/` and `build/views/`. `make sparams` writes the Touchstone view `views/lna24_schematic.s2p` and plots of S11, S21 and NF into `build/sparams/`, and `make sensitivity` runs the worst corners of the small-signal rows in the last `make signoff` run again, with one setting at a time put back to typical. `make fine-form` runs the compression and two-tone benches at tt_27 as signoff runs them and again with half the time step, twice the settling time and twice the window, and fails when the 1 dB point or the intercept moves by more than 0.3 dB. `make characterise` writes the 11 finger tables and the 11 cascode tables of the corners again from ngspice runs, `make passives` the table of the kit's resistors and `cap_cmim`, and `make bias` runs the bias study at every corner.

## Tools

The project needs these tools on the machine. They are not installed by the project.

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off. It runs the kit's DRC deck, LVS with Magic and netgen, extraction and the specification's benches, and compares the lock. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list. |
| IHP SG13G2 under `PDK_ROOT` | Models, DRC and extraction decks, and the SG13_dev PCells, which serve only as a geometry peer in a test |
| KLayout, Magic, netgen, ngspice 45 | Called by `signoff`, by the project's layout checks, by `sitvane characterise` and by the tests |
| Python 3.11 | The generators, the checks and the tests |

The tests apply the planted bugs of `tests/faults/` with `patch`, which `.ci/run` installs from Debian's packages where the machine lacks it.

The plan names numpy, scipy, pandas, spicelib, gdstk and the klayout module. All of them are served by the package registry. `pyproject.toml` lists only what the code imports so far, which is gdstk, klayout, matplotlib, numpy, scikit-rf, scipy and spicelib, with pytest for the tests.

## The device table

`sitvane characterise` runs one `sg13_lv_nmos` finger (2 um, `ng=1`, `rfmode=1`) in ngspice at VDS = 0.6 V over VGS from 0.30 to 0.90 V and five gate lengths. It writes the operating point, the Y-parameters at 2.40, 2.44, 2.48 and 5.8 GHz and the drain noise density to `sitvane/data/sg13_lv_nmos_tt_27.csv`. Beside it, it writes `sitvane/data/sg13_lv_nmos_cascode_tt_27.csv`, the same figures for M2 as it sits on M1 in the stage, with gate and drain at VDD and its source on the cascode node, indexed by M1's VGS. The sizer takes M1 from the first table and M2 from the second. A corner and a temperature can be given, and `--all-corners` writes the two tables for each MOS corner and temperature of the 13 corners, 11 pairs in all. `sitvane.table.Table` reads a file, refuses a damaged one or one of the other kind, and answers for any VGS inside the grid. The tests hold the table to second simulations and hand calculations, and CI regenerates its 0.13 um part to catch a stale file.

## The sizer

`sitvane size --freq 2.44e9 --rank nf` is the main command. It scores every finger count from 1 to 128 at every VGS of the table and every Cex from 0 to 500 fF by the figure of merit of the one-stage LNA reference, G f/((F - 1) P), at tt_27 and 2.44 GHz. For each point it solves Lg and Ls on the complex input network, with the RFIN pad, Cdc and its bottom plate, the bias cell's capacitance at the gate, and the external inductor model of `models/inductor.lib`. It then tunes OUT with the load inductor and sets Rload from the network's transconductance for a tile voltage gain of 28.5 dB unless `--voltage-gain` says otherwise. That is the highest gain at which the compression bench keeps every limited terminal voltage of M1 and M2 0.1 V under the model card's 1.6 V at -30 dBm, at every corner (see `doc/sizer.rst`, section "The tile gain"). The power counts the reference branch of the bias mirror. M1 of N fingers carries (N/N3) k times the reference current, with N3 the M3 finger count of `sizing/bias.toml` and k the factor that the bias study measures, moved with VGS by the device table.

A candidate is accepted only when the supply current, the gain, the NF and S11 hold at their worst corner and band edge with the design margins of `sizing/margins.toml`. Lg and Ls are centred for the least worst S11 over the band and the 13 corners. By default the FoM at tt_27 ranks the accepted candidates, and `--rank nf` takes the least worst NF, which the committed sizing uses. The printout names the worst corner of each row with its figure and what is left to its target, the answer of the reference's rule for Cex, and what the 1 nH floor on Ls costs. When no candidate holds every row, the sizer prints the one of least shortfall, writes nothing and exits with 1, unless `--write-shortfall` asks for it. `--current-table` prints the least worst NF for each supply budget at ff_bcs_85, and `--typical-only` sizes at tt_27 alone, as the reference does. A request that cannot be met is refused with a message, and then nothing is written. `make speed` times the whole sizing against one ngspice run of the tile.

| File | Contents |
|---|---|
| `models/inductor.lib` | The inductor model that the sizer and every bench share |
| `sizing/network.toml` | The pads, Cdc, Rbias and the 100 fF load, which the sizer counts around the core |
| `sizing/bias.toml` | The drawn bias: the M3 finger count, the topology and the widths of its resistors |
| `sitvane/data/bias_corners.csv` | The bias study of the drawn tile at every corner, from `sitvane bias` |
| `sitvane/data/bias_mismatch.csv` | The supply current of 30 fixed-seed mismatch samples at ff_bcs_85, from `sitvane bias` |
| `sizing/margins.toml` | The design margins of the corner sizing, which never change a limit |
| `sitvane/data/passives.csv` | Ohm per square and end resistance of rppd, rhigh and rsil, and cap_cmim per area and edge, at every corner and temperature, from `sitvane passives` |
| `sizing/lna24.toml` | The sizing file that the sizer writes and the schematic and layout generators read |
| `sizing/lna24_sized.sp` | The sized stage and its load as a netlist for benches |
| `sizing/lna24_external.sp` | The values of Lg, Ls and the load inductor, and the sizer's pad and Cdc plate capacitances, which the tile's benches include. The values are centred on the schematic, and with the drawn core extracted S11 misses its row at them. |
| `sizing/lna24_prediction.csv` | The sized tile at every corner, from `sitvane predict` |

`make test` also proves the sizer on whole circuits. `tests/proof.py` sizes the stage at tt_27 alone, at 2.44 GHz and at 5.8 GHz under a 0.46 mW power cap, and at 5.8 GHz without it by the reference's rule, and simulates each sized netlist in ngspice with its output matched to 50 ohm. The predicted gain and NF must agree with the simulation, and a planted bug that drops the Miller term from Eq. 2 must make the proof fail. `doc/sizer.rst` gives the windows and the results.

`sitvane predict` reads the sizing file and computes the drawn tile at each of the 13 corners over 2.40 to 2.48 GHz, with Lg, Ls and the load inductor held at their sized values, the corner's device table, its resistor and `cap_cmim` values and the bias study's mirror. It prints the supply current and the least gain, the greatest NF and the greatest S11 in the band with their frequencies. `tests/test_corner_proof.py` holds it to the tile's benches at tt_27, ss_wcs_85, ff_bcs_85 and ss_wcs_m40, in each figure and in the change from tt_27, and a planted bug that reads the tt_27 table at every corner must fail that proof.

## The core cell

| Port | Function |
|---|---|
| G | M1 gate |
| S | M1 source, to the SRC pad and the external Ls |
| OUT | M2 drain |
| VDD | M2 gate, tied to VDD |
| VSS | Guard ring and substrate |

Both transistors come from `sizing/lna24.toml`, which the schematic writer and the layout generator read.

- `cells/lna24_core.py` writes `cells/lna24_core.spice`. Each transistor is a row of one-finger instances (`ng=1`), because the kit's `rfmode=1` model adds a fixed gate resistance to each instance that it does not divide by `ng`.
- `layout/lna24_core.py` draws `build/gds/lna24_core.gds` in gdstk. M1 is one device with shared diffusion. Its gate poly runs into a contacted bar at both ends of the fingers, and each bar is strapped on Metal1 and Metal2. M1 sits in a closed P+ guard ring tied to VSS, and M2 sits beside it with the same finger width.
- `checks/guard_ring.py` finds the transistor on the G net and checks that a closed P+ ring on VSS surrounds it. Extraction cannot see a missing ring, so `make test` runs this check on the built cell, and its tests run it on damaged copies.
- The M2 gate strap reaches the VDD rail through a single Metal2 link. The planted fault `cascode_gate_open` removes that link in a copy of the project, and LVS must then fail.

## The tile

`cells/lna24.py` writes `cells/lna24.spice` and `cells/lna24_bias.py` writes `cells/lna24_bias.spice`, both from the sizing file. The tile holds `lna24_core`, `lna24_bias`, an rppd Rload from OUT to VDD, Cex from the M1 gate to SRC and Cdc from RFIN to the M1 gate, both `cap_cmim`. It has no ideal element. Lg, Ls and the load inductor are off the tile.

| Port | Function |
|---|---|
| RFIN | Gate-side pad. The external Lg comes in here from the 50 ohm source. |
| SRC | M1 source. The external Ls goes from here to ground. |
| OUT | M2 drain. The external load inductor goes from here to VDD, and the next stage loads it with 100 fF. |
| PD | Power-down, active high, 1.2 V logic |
| VDD | 1.2 V |
| VSS | Substrate and guard-ring tie |

The bias mirrors a reference current from an rppd resistor into M1 through a 200 kohm rhigh Rbias. M3 is diode-connected, with four fingers like those of M1. PD turns the reference off through a PMOS header and pulls the M1 gate to VSS. `doc/bias.rst` explains the choice against an rsil share and an error amplifier, and gives the current at every corner and under mismatch.

The benches are plain ngspice decks in `benches/lna24/`, which signoff runs at all 13 corners. Each instantiates `lna24` with the external inductors of `models/inductor.lib` at the values of `sizing/lna24_external.sp`, and a 50 ohm source.

| Bench | Figures | What it does |
|---|---|---|
| `supply` | `idd_ua`, `idd_pd_na` | Operating point with PD low, then with PD high. The project's own row `current_pd_max` holds `idd_pd_na` to at most 1000 nA. |
| `startup` | `t_on_ns` | A 10.1 us transient with gear integration from PD high to low. `benches/lna24/settling.py` fails the run unless the supply current with PD high is below 1 percent of the operating current, and then finds the time until the supply current stays within 2 percent of its operating point with PD low. |
| `sparam` | `s11_port_db`, `s11_use_db`, `s11_db`, `s21_db`, `s12_db` | `sp` over the band with port 1 ahead of Lg and port 2 on OUT through a DC block, and port 3 on a second tile whose OUT is loaded as in use. `s11_db` is the worse of the two S11 figures at each frequency. |
| `stability` | `mu_min`, `mu_freq_ghz`, `k_min`, `k_freq_ghz` | `sp` from 0.1 to 20 GHz with the tile, ports and loads of the sparam bench's first tile. `benches/lna24/stability.py` prints the least geometric stability factor mu and the least Rollet K with their frequencies, and the project's own row `stability` holds mu to at least 1. |
| `gain` | `gain_db` | AC over the band, v(OUT) over half the source EMF, with OUT loaded as in use |
| `noise` | `nf_db` | `noise` over the band, with the 50 ohm source held at 290 K |

In use, OUT carries the load inductor, the 100 fF of the next stage and the sizer's 30 fF estimate of the OUT pad. The three band benches print the worst value over 2.40 to 2.48 GHz and its frequency, through `benches/lna24/band.py`, rounded toward the worse end. Until the pads are drawn they carry the sizer's pad and Cdc plate capacitances as bench parts.

The planted fault `bias_short` makes the bias writer draw a short in place of the reference resistor in a copy of the project, and the `current` row must then fail. The planted fault `pd_tied_off` ties the power-down gates to VSS, and the project's own row `current_pd_max`, at most 1000 nA of supply current with PD high, must then fail. The specification's power-down and start-up rows carry no limit, so no fault can fail them.

## Layout of the repository

| Folder | Contents |
|---|---|
| `sizing/` | The sizer's input files, the sizing file and the sized netlist |
| `models/` | The external inductor model |
| `sitvane/` | The Python package, with the device table in `sitvane/data/` |
| `cells/` | Schematics in SPICE, with the scripts that write them |
| `layout/` | gdstk generators, one per cell |
| `checks/` | The project's own layout checks, in KLayout Python |
| `benches/` | The tile's ngspice benches, with the start-up, in-band and Touchstone scripts |
| `views/` | The Touchstone view of the schematic at tt_27 |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | The design review table, with the test or run that closes each finding, and the notes on the sizer, its device table, the bias and the benches |
| `tests/` | Tests, with the project's own cases and decks in `tests/cases/`, lines copied from the references in `tests/fixtures/` and the planted bugs in `tests/faults/` |
