# Imsep

Imsep is a set of single-event-transient (SET) tolerant standard cells for the IHP SG13G2 process, with the checks that prove their hardening. The cells follow the code word state preserving (CWSP) scheme of the thesis *A Delay-Efficient Radiation-Hard Digital Design Approach Using Code Word State Preserving (CWSP) Elements*, plus a triplicated flip-flop with a majority voter. The kit's own DRC and LVS decks judge manufacturability. Imsep adds what hardening needs: separation of redundant drains, guard rings and taps, double-height structure, redundancy of copies and the charge that each node tolerates.

## 1. Cells

Every cell is drawn by the project's own generator, on the kit's `CoreSite` (0.48 x 3.78 um), so that it abuts the kit's cells. Devices are `sg13_lv_nmos` and `sg13_lv_pmos` at 1.2 V. The cells drawn so far are listed in the following table.

| Cell           | Pins      | Function                                   | Size (um)    | Area (um2) | W per series PMOS, NMOS (um) |
|----------------|-----------|--------------------------------------------|--------------|------------|------------------------------|
| imsep_cwsp_1   | A, AD, Y  | Y = !A when A = AD, otherwise Y keeps its value | 12.96 x 3.78 | 48.99      | 8.015, 4.02                  |
| imsep_cwsp_2   | A, AD, Y  | as imsep_cwsp_1, twice the stack widths    | 22.56 x 3.78 | 85.28      | 16.03, 8.04                  |
| imsep_dly_1    | A, X      | X = A delayed by delta                     | 5.76 x 3.78  | 21.77      | see its notes                |
| imsep_rdff_1   | D, CWS, EQGLB, CLK, RESET_B, Q, Q_N | rising-edge flip-flop, next state D when EQGLB = 1, else CWS; RESET_B clears Q | 9.12 x 7.56 | 68.95 | see its notes |

The CWSP cells carry MOS capacitors on Y, which hold Y through a glitch of delta (case H1 of the design review). Their sizes and areas are the `lef` and `area_um2` figures of `signoff run`, and each cell's notes name the run; those of imsep_dly_1 are the same figures in the run of commit 9200587. imsep_rdff_1 sits on the double-height site `imsep_dh` (0.48 x 7.56 um, `lef/imsep_dh.lef`), and its Liberty comes later. The rest of the plan's cells (equivalence checker, voters, triplicated flip-flop, delay ladder, fill and tap) are not drawn yet. Each stands as a row in `signoff/pending`. The notes of each cell (`cells/NAME/notes.md`) give its design, its sizes and its measurements.

## 2. Build and test

Two commands do all the set-up on a fresh machine. The first builds the library from source: every cell's layout, LEF abstract, extracted netlist, Liberty at tt and ss, and Verilog model with its specify block. The second builds the library too, runs the project's tests and then runs the sign-off whole.

    bash scripts/setup.sh && make library
    bash scripts/setup.sh && make test

`scripts/setup.sh` installs the Debian packages it needs (`make`, `patch`, `coreutils`) when they are missing and makes a venv in `.venv` with `pip install -e .[test]`. CI runs `.ci/run`, which calls the second command and prints the time of each stage and the open items.

The layout tests read the cells from build/gds and fail when a file is missing or older than its sources, so `make pytest` draws every cell before it runs them.

The build steps are given in the following table. The committed views are copies of the build, which `signoff`'s `rebuilt` check compares, and `make views` copies them over after a change that moves them.

| Target         | Tool                                    | Output                          | Committed view |
|----------------|-----------------------------------------|---------------------------------|----------------|
| `make gds`     | `klayout.db`                            | build/gds/NAME.gds              | none |
| `make lef`     | Magic `lef write`                       | build/lef/NAME.lef              | lef/NAME.lef |
| `make lef`     | `imsep/layout/site.py`, from the template | build/lef/imsep_dh.lef        | lef/imsep_dh.lef |
| `make extract` | `signoff extract`                       | build/extracted/NAME.spice      | none |
| `make lib`     | `python -m imsep.characterise`, ngspice | build/lib/imsep_CORNER.lib      | lib/imsep_CORNER.lib |
| `make verilog` | `python -m imsep.verilog`, from the tt Liberty | build/verilog/NAME.v     | cells/NAME/NAME.v |

## 3. Characterisation

The characteriser simulates the netlist that `signoff extract` writes, with the kit's models loaded as `signoff` loads them, at the tt and ss corners of the locked limits. The grids and thresholds are in `spec/characterisation.toml`: 5 input slews by 5 loads, delays at 50% and slews from 20% to 80% of the swing. The input edge is a straight ramp, which each Liberty file states as its default `normalized_driver_waveform`. Each ngspice process runs one arc's points in its own folder under build/characterise/, on one thread, and the processes are spread over `nproc` workers. A measurement that fails stops the build and names the cell, the arc and the corner. The characteriser prints its run count and wall time for each corner.

The CWSP element is a C-element without a keeper: Y = !A while A and AD agree, and Y keeps its value while they differ, on the charge of its MOS capacitors. Its Liberty states that with a `statetable ("A AD", "IQ")` (L L gives H, H H gives L, L H and H L keep the state) and `state_function : "IQ"` on Y, and its Verilog model holds Y likewise. The arcs from A and from AD to Y are combinational and negative unate. Each run starts with Y pulled to the other rail, after the inputs have walked there from both low, because the inner node of the off stack keeps the charge of that walk, which moves the delay (case H2 of the design review). The tables hold for that start. In use Y is not pulled, and the edge of the first input leaves a held Y beyond its rail, so a falling Y is slower than the tables, beyond 5% or 2 ps at the smallest input slews and loads. Y carries no capacitance in the Liberty, because its own load, capacitors included, is in its tables, as for any driven output. Runs with A and AD apart check the held state instead: the build fails if the source that moves Y still draws more than 10 uA at the end of the run, because Y would then be driven. Leakage with A and AD apart is taken with Y left at its DC operating point, where its leakage currents balance, because a held Y drifts there within about 100 us (a few nA into 0.15 pF). Internal energy is the supply's energy less leakage, less the load's C V2 on a rising output. The buffer `imsep_dly_1` has one combinational arc from A to X (positive unate) over the same grid, and leakage in both input states. Its X pin carries no capacitance of its own, because a driven output's load is in its tables. Constraints by bisection are not built yet, because no cell so far is clocked. `make report-lib` writes `reports/characterise.md`, which sets the figures beside the kit's `sg13g2_inv_1`, `sg13g2_inv_2` and `sg13g2_dlygate4sd3_1`.

The `delta` bench (`benches/delta.sh`, run by `signoff` as a [[bench]] command on the extracted netlists at tt and ss) strikes the output of `sg13g2_inv_1` loaded by one `sg13g2_inv_1` with the design charge in both states, and measures the delay of `imsep_dly_1` driven by `sg13g2_inv_4` and loaded as in the protected assembly (the driver that the assembly's D net needs is given in the notes of imsep_dly_1, Section 1). Its figures are the `delta_cover` and `delta_excess` rows of the specification. The `cwsp_hold` bench (`benches/cwsp_hold.sh`) drives both CWSP elements the same way, with a glitch on A as wide as the delay of its leading edge through `imsep_dly_1`, and gives the droop of Y for the `cwsp_hold_1` and `cwsp_hold_2` rows. `make probe-hold` runs that measurement with MOS capacitors added on Y and writes `reports/probe_hold.md`.

## 4. Hardening decks

The hardening decks judge what the kit's decks do not: the separation of redundant drains and the structure of double-height cells. Each deck is a KLayout Python script in `imsep/decks/`, which `signoff run` runs as a [[bench]] command (`benches/separation.sh`, `benches/structure.sh`) on the library's cells at both corners. The layout is the same at every corner, so the benches say `no_corners` and give the same figures twice.

Every deck starts from one extraction of the cell (`imsep/decks/extraction.py`). It is a `klayout.db` LayoutToNetlist in deep mode whose layer derivations, connections and MOS, ntap1 and ptap1 extractions are read from the kit's LVS rule files under `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs` (`imsep/decks/kitdeck.py`) and not typed again. Labels name the nets. The extraction is kept in `build/decks/extraction/`, keyed by the GDS and the rule files, so the decks and corners of one run share it. A test compares it with the net-only netlist of the kit's own LVS deck on `imsep_rdff_1`. Each deck also checks that its extraction holds the MOS devices of the netlist that `signoff` extracted, so that it judges the same layout.

The decks and their figures are listed in the following table.

| Deck       | Figure                                 | Checks |
|------------|----------------------------------------|--------|
| separation | `separation.rdff_min_um`               | least edge distance between same-polarity sources and drains of different members of a redundant group (`spec/hardening.toml`), less those on VDD and VSS; a sensitive drain outside the prBoundary gives 0 |
| structure  | `structure.rdff_faults`                | site `imsep_dh`, whole sites and two rows, rails and their nets in the GDS and the LEF pins, NWell and pSD in the edge zones, tap strips and the openings of the middle ntap strip, Metal2 and above clear of the rail keep-out |
| structure  | `structure.single_faults`              | rails, rail keep-out and tap strips of the single-height cells (row `structure_single`, max 0) |

A deck writes `NAME.lyrdb` with a marker on every violation, `NAME.json` with the markers and figures of each cell, and its figure lines. A cell that the deck does not judge (a cell without a redundant group, or the double-height checks on a single-height cell) is named in a note, with no figure. A missing or garbled GDS, LEF, template or specification, a missing member subcell or an extraction without devices stops the deck with exit 1 and no figure. `make report-decks` writes `reports/decks.md` from the last sign-off run.

A deck can be run by hand on the built GDS, with the markers in build/decks:

    make gds
    .venv/bin/python -m imsep.decks.separation --out build/decks imsep_rdff_1
    .venv/bin/python -m imsep.decks.structure --out build/decks imsep_rdff_1
    klayout build/gds/imsep_rdff_1.gds -m build/decks/structure.lyrdb

`make decks` runs both on every cell. The last command opens the cell with its markers in KLayout's marker browser (Tools, Marker Browser).

## 5. Tools

The project needs these tools on PATH, with the kit at `$PDK_ROOT/ihp-sg13g2`.

| Tool      | Used for                                                       |
|-----------|----------------------------------------------------------------|
| `signoff` | the project's sign-off: kit DRC, abutment, LVS, extraction, LEF, originality, Liberty, specification rows and faults |
| KLayout   | the `klayout.db` Python module draws the layouts and runs the hardening decks (from PyPI, in the venv); `klayout` runs the kit's LVS deck in a test of the extraction |
| OpenROAD  | `openroad -python` reads the LEF abstracts for the structure deck through OpenDB |
| Magic     | LEF abstracts (`lef write`) from the GDS                       |
| ngspice   | characterisation, the delta bench and strike probes            |
| OpenSTA   | `sta` reads the buffer's Liberty in a test of the characteriser |
| Python 3.11 | the `imsep` package and pytest, with NumPy from PyPI         |

`signoff run signoff/imsep.toml` is the sign-off of the library. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything which failed stands in `signoff/pending`, the one list of open items, which also names every part of the plan not built yet.

## 6. Layout generator

The cells are drawn with `klayout.db`, from the template in `spec/template.toml` and the kit's rule values in `sg13g2_tech_default.json` of the kit's KLayout DRC deck. No kit cell is read into a layout. PDKMaster with c4m-flexcell was the first choice, but its inverter on the kit's 3.78 um row violated 13 rule classes of the kit's DRC deck, while its own 5.31 um row was clean (`studies/flexcell/`, run by `make study-flexcell`, not part of CI). A cell on another row height would not abut the kit's cells, and no rule may be loosened, so `klayout.db` serves in place of PDKMaster.

## 7. Repository

The folders are listed in the following table.

| Folder          | Contents                                                   |
|-----------------|------------------------------------------------------------|
| cells/NAME/     | layout script, schematic, Verilog model and notes          |
| imsep/layout/   | drawing primitives, the CWSP and inverter chain generators and the Magic LEF script |
| imsep/strike/   | strike charge, current waveform, the strike probe and the delta bench |
| benches/        | commands of the `signoff` benches                          |
| imsep/characterise/ | deck writer, ngspice runner, Liberty writer and reader |
| imsep/verilog.py | specify blocks from the typical Liberty                   |
| spec/           | locked template and hardening limits, characterisation grids |
| signoff/        | sign-off configuration, locked limits and open items       |
| lef/, lib/      | committed LEF abstracts and Liberty, equal to the build's  |
| probes/, reports/ | strike and hold probes, characterisation beside the kit, short reports |
| studies/        | the flexcell study, the delay chain study for delta and the CLK to Q study of imsep_rdff_1 (`bash studies/rdff_clkq/run.sh`, not part of CI) |
| imsep/decks/    | extraction from the kit's LVS rules, the separation and structure decks, the LEF reader and the deck report |
| tests/          | pytest, cases/ and faults/                                 |
| doc/            | design review table: each case, its fix and its coverage   |

`spec/template.toml`, `spec/hardening.toml` and `signoff/imsep.limits.toml` are the locked specification and are never edited here.
