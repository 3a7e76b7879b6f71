# routedtank

routedtank is a Python library of klayout.db layout primitives for IHP SG13G2
(1.2 V sg13_lv devices) and the blocks of a 5 GHz quadrature LO drawn with
them. The central block is a bulk-coupled Colpitts QVCO, after *A Colpitts
CMOS Quadrature VCO Using Direct Connection of Substrates for Coupling*
(Ebrahimi and Naseh). Every block is generated from one parameter file in
`params/`, which gives both the layout and the schematic netlist.

## Set up and run

On a machine with the tools below:

    make setup    # Python environment in .venv, with the pinned packages from PyPI
    make check    # builds every view, runs the tests and signs off

`make` alone builds the views under `build/`, the whole QVCO's layout among
them, runs the geometric check on every cell and on the QVCO, and the
project's extraction of the spiral and of the QVCO, runs the characterisation of
the kit's devices (`make char`, from the decks in `benches/char/`) and the
hand sizing of the QVCO (`make sizing`), and prints the sizing table. `make
views` copies what the build derived into the committed files that signoff
compares (`views/`, `doc/sizing.txt`, `doc/varactor_card.rst` and
`params/qvco_sizes.toml`). `make study` runs the lock, offset, coupling and
spiral coupling studies of the QVCO schematic, outside CI. `make check` ends with
`signoff run signoff/lo.toml`, whose last line is the verdict. Only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, which `.ci/run` prints first.

## Tools

| Tool | Use |
|---|---|
| Python 3.11 and make | generators, tests, build |
| KLayout 0.30 | runs the generators (`klayout -zz`), so that the kit's SG13_dev PCells load |
| IHP SG13G2 kit under `PDK_ROOT` | PCells, DRC and LVS decks, ngspice models |
| Magic and Netgen | extraction and LVS inside `signoff` |
| ngspice 45 | benches |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification over corners and mismatch, LEF, planted faults |

`KLAYOUT_PATH` is set by the Makefile to the kit's `libs.tech/klayout`
folder. `PDK_ROOT` defaults to `/opt/pdk`.

## Specification

The specification is locked. `signoff/lo.limits.toml` is an unchanged copy of
the shared lock, refreshed from the checkout beside this one with

    rsync -rl --exclude pending ../shared/lock/ .

and `signoff/lo.toml` includes it. CI does not copy the lock, and `signoff run`
fails when the copy differs. `signoff/pending` holds every row, cell, study
and fault that is not met or not built yet.

## Layout of the repository

| Path | Content |
|---|---|
| `routedtank/primitives/` | guard ring, PMOS pair, varactor array, MIM array, spiral and the mirrored router |
| `routedtank/blocks/qvco.py` | the QVCO cells `switch_pair`, `cg_pair`, `varactor_pair`, `mim_pair` and `spiral`, and the schematic of the whole QVCO |
| `routedtank/blocks/qvco_layout.py` | the whole QVCO on its figure-eight floorplan: tank halves, connections, sides, centre routes, taps, rings and pins, with its layout manifest in `build/layout/` |
| `routedtank/blocks/qvco_bias.py`, `routedtank/primitives/nmos_row.py` | the tail block, the shared bias block and the pair of well resistors of the QVCO, and the NMOS rows they are drawn with |
| `routedtank/build.py` | writes GDS, schematic netlist and manifest of every cell and block |
| `routedtank/geometry.py` | the geometric check of guard rings, matched groups and route pairs, run by `make` on every cell |
| `routedtank/extract.py`, `magic/extract.tcl` | the project's extraction of cells that hold a spiral, the whole QVCO among them, into `build/pex/` |
| `routedtank/characterise/` | ngspice characterisation runs of the kit's devices |
| `routedtank/sizing.py` | hand sizing of the QVCO, with `tank.py` (small-signal half circuit), `inductor.py` (models of inductor2 and inductor3) and `mutual.py` (mutual inductance of the spirals and of the figure-eight tanks' closed loops) |
| `routedtank/tran.py` | the tran bench, which signoff runs as a command: a nominal run goes on in steps of 10 ns until its phase is decided |
| `routedtank/measure.py` | the figures of the tran and tune benches, and the tune bench's post script |
| `routedtank/analysis/` | the sympy solution of the lead paper's equation 5, the coupling, lock, offset and spiral coupling studies of the schematic, the split variant of the schematic, and the tables of the design attempts' runs |
| `benches/` | the circuit of the tran bench (`tran.sp`) and the tune bench (`tune.sp`) |
| `benches/char/`, `benches/study/` | the ngspice decks of the characterisation, the sizing and the studies |
| `params/qvco.toml` | inputs of the sizing and layout settings of the QVCO |
| `params/qvco_sizes.toml` | sizes derived by the sizing, read by the generators |
| `views/schematic/` | schematic netlists written by `make views`, compared with the build by `signoff` |
| `views/char/` | characterisation tables written by `make views`, compared the same way |
| `signoff/` | `lo.toml`, the locked `lo.limits.toml` and `pending` |
| `tests/` | tests, with inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | design description, layout methods, design review, the records of the design attempts in `doc/attempts/`, and the generated tables `varactor_card.rst` and `sizing.txt` |
