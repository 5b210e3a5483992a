# lismat

lismat is a Magic Tcl library of matched layout primitives for the IHP SG13G2 PDK: npn13G2 arrays, rppd arrays, current mirrors, differential pairs and guard rings. Each primitive call draws one cell and writes its SPICE subcircuit from the call's parameters, so that LVS compares the layout with an independent netlist.

tsfe is the first block built with it. It holds the PTAT and CTAT current references of a current-mode temperature sensor for a 1.2 V supply, after the Schottky-reference sensor of Cahoon's thesis (Low-Voltage CMOS Temperature Sensor Design Using Schottky Diode-Based References, chapters 4 and 5), with diode-connected npn13G2 units in place of the Schottky diode. A behavioural first-order current-mode sigma-delta loop in Tcl reads the four output currents of the extracted block.

The package, the npn13G2 array `qsense`, the rppd arrays `rptat`, `rctat`, `rref` and `rsnk` (the sink banks' bias), the mirror banks `mp` (the client's example), `mp_ptat`, `mp_ctat`, `mn_ptat` and `mn_ctat`, the input pairs `ain` (the client's example), `a1_pair` and `a2_pair`, guard rings around them and around one cell of each other primitive, and the reference amplifiers `a1amp` and `a2amp` (drawn by `blocks/tsfe/amp_layout.tcl` on the primitives) are drawn. tsfe has a hand-written schematic (`blocks/tsfe/tsfe.spice`) with its start-up circuit and a layout drawn whole by `lismat::block tsfe -config monitor_1u`: the top cell `tsfe` holds `tsfe_core` and the two amplifiers. The sigma-delta readout is in `readout/`. Rows not met yet, and every cell, bench and study not built yet, are listed in `signoff/pending`. The circuit, its figures and the readout are described in `doc/tsfe.rst`.

## Setting up

The project needs the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`), Magic, KLayout with its Python module, ngspice, netgen, tclsh with tcltest, gnuplot for the plot, and `signoff`, the sign-off command of this machine. `signoff` judges DRC, LVS, extraction and every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is still on the pending list.

Build every view, with the error plot `doc/temp_error.svg` from a whole sign-off run:

    make

Pass the tests (this is what CI runs, through `.ci/run`):

    make test

## Using the primitives in Magic

Start Magic with the kit's rc file and load the package with one line:

    PDK=ihp-sg13g2 magic -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    % source lismat/lismat.tcl
    % lismat::hbt_array qsense -dev npn13G2 -ratio 1:8 -pattern centroid3x3 -guard ptap
    % lismat::res_array rptat -dev rppd -w 1.0 -l 12 -segments 8 -dummies 2
    % lismat::mirror mp -dev sg13_lv_pmos -w 4 -l 4 -ratio {1 1 1 1} -pattern abba -dummies 1
    % lismat::diffpair ain -dev sg13_lv_nmos -w 8 -l 2 -pattern cross
    % lismat::guard_ring -around ain -type ntap
    % lismat::block tsfe -config monitor_1u

Cells and netlists go to `build/gds` below the folder Magic was started in, or wherever `lismat::output DIR` points. The block call draws every cell of tsfe again with the sizes of `blocks/tsfe/monitor_1u.tcl`, then `tsfe_core` and `tsfe`, and takes about two minutes. The reference manual is `doc/lismat.rst`.

## Running the kit's LVS deck

Beside `NAME.spice`, each call writes `NAME.cdl`: the same devices in the form that the kit's KLayout LVS deck reads, with dummies whose terminals all share one net left out. It is a second view for running that deck on its own. The `.spice` netlist is the one that `signoff` compares, and signoff's LVS remains the project's sign-off. From the project's root, after `make cells`:

    PDK=ihp-sg13g2 python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/gds/rptat.gds --netlist=build/gds/rptat.cdl --topcell=rptat --run_dir=build/kitlvs/rptat

The python3 must have the `klayout` module. The deck exits with 0 even when the netlists differ, so read the `Outcome` row of its summary (`Comparison mode: PASS (netlists match)`). Keep the deck's default flat mode. With `--run_mode=deep` it keeps the shorted dummy resistors in the layout, so rptat, rctat and rref do not match their `.cdl` files.

## Other targets

| target | what it does |
|---|---|
| `make cells` | draws every cell that is out of date into `build/gds`, in one Magic session |
| `make qsense.gds` | draws that cell alone (a ring cell with its inner cell, an amplifier with its pair and the pair's ring), in a Magic session of its own |
| `make tsfe.gds` | draws the whole block with `lismat::block tsfe -config monitor_1u` in a Magic session of its own (`blocks/tsfe/block.tcl`) |
| `make picture` | draws `doc/tsfe_layout.png` from `build/gds/tsfe.gds`, captioned with the commit it was drawn from |
| `make drc lvs pex` | `signoff run signoff/tsfe.toml --only` that check, after `make cells tsfe.gds` |
| `make check` | the project's own tcltest suites |
| `make sizing` | reruns `sizing/size.tcl monitor_1u` and regenerates `blocks/tsfe/monitor_1u.tcl` and the netlists of A1 and A2, which are committed |
| `make signoff` | the whole sign-off run |
| `make readout-fit` | reruns the tempsense bench at tt and refits `readout/constants.tcl`, which is committed |
| `make plot` | draws `doc/temp_error.svg` from the last whole run's `spec/values.csv` (needs gnuplot) |
| `make study-crossings` | runs the dc, startup and loop benches on the schematic at the crossing corners `sf` and `fs` (`studies/crossings.toml`); the logs go to `build/study` |
| `make study-reorder` | reruns the block's benches of the last sign-off run on four fixed re-orderings of the extracted netlists (`JOBS=N` at a time) and lists every point that fails in `build/reorder/report.txt`; outside CI |
| `make study-offset` | the offset study on the extracted tsfe of the last sign-off run: its check at tt and 27 C, then 0, 5 and 10 mV in series with each amplifier input at tt, slow and fast (`CORNERS=`, `CASES=zero`), report in `build/study_offset/report.txt` and `doc/offset.rst`; CI runs the check and the case of 0 and 0 mV at tt |
| `make mc N=500` | not available yet (`lismat:study:mc500` in `signoff/pending`) |
