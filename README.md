# Scry

Scry sizes a concurrent dual-band GNSS low-noise amplifier on IHP SG13G2. It
takes one single-ended 50 ohm input that carries GPS L2 (1227.60 MHz) and L1
(1575.42 MHz) at the same time and gives a differential output to a mixer, with
no balun. The first block, gnss_lna, is drawn with klayout.db scripts and
judged by the machine's sign-off command. A second block, l1_lna, will be sized
and simulated over corners only.

## What you need

The project runs on a machine that has these tools on its PATH and the kit
under `$PDK_ROOT` (default `/opt/pdk`):

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the benches over corners and the planted faults |
| xschem | netlisting the schematic and the testbenches |
| ngspice | every simulation, run by `signoff` |
| Python 3.11 or newer with venv and KLayout's module 0.30.12 or newer (`$PYTHON_EXE`, default `/opt/eda/bin/python3`) | `build/venv`, made from it by `make setup` with numpy, scipy, sympy, spicelib, matplotlib and pytest from PyPI, which runs Scry, the layout script, the rule scripts, the sign-off's posts and the tests |
| make, patch, git | the build, the planted faults and the size variants |

`signoff` is a tool that this project needs and does not contain. Only a run
whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list, and is not a sign-off.

## The two commands

Build the netlists and the layout of gnss_lna and run its whole sign-off:

    make signoff

Set up the Python environment and pass the tests:

    make test

`make signoff` prints the verdict and then the pending list,
`signoff/pending`. The report is `build/signoff/gnss_lna/report.json`. CI
(`.ci/run`) installs what it needs, runs both commands and fails when the
sign-off fails.

## Sizing with Scry

Scry turns the locked specification and a short design file into the sizes of
the block:

    make size

runs `scry size signoff/gnss_lna.limits.toml blocks/gnss_lna/design.toml`,
which measures the device facts at bias (ngspice runs of the kit's models at
every corner, cached in `blocks/gnss_lna/facts.json`), sizes Cex (step 1), the
board network L1, C1, L2 and Ls (step 2), and Cc, CL and the feedforward's CF2
(steps 3 to 5), writes `blocks/gnss_lna/sizes.toml`, netlists the new sizes
and writes the report `doc/scry/gnss_lna.md`. The report gives each step's
equation, the published form and the simulated values side by side, holds the
step-2 model against an ngspice sp of the same network (the command fails
where they part), predicts S11 with Ls halved, compares the model with the
testbenches on the schematic, and runs the balance check, which `make balance`
also runs alone. The sizes, the facts and the report are put in place only
when the network and balance checks hold. A sizing that a check refuses
leaves them as they were, keeps the refused ones under
`build/scry/gnss_lna/refused/`, names both sets of paths and fails. Commit
the sizes, the facts and the report together: the sign-off sizes the block
again into `build/` (`make report`) and fails where the committed files
differ. The design file, the model and the parts' tolerances are described
in `doc/sizing.rst`.

## How the block is built

| Source | Built into | By |
|---|---|---|
| `blocks/gnss_lna/design.toml`, `signoff/gnss_lna.limits.toml` | `blocks/gnss_lna/sizes.toml` (committed) | `make size` |
| `blocks/gnss_lna/sizes.toml` | `build/gnss_lna/sizes.tcl` | `build/venv/bin/python -m scry.sizes` |
| `blocks/gnss_lna/gnss_lna.sch`, `.sym` | `build/gnss_lna/gnss_lna.spice` | xschem |
| `blocks/gnss_lna/tb_*.sch` (sparam, supply, gain, noise, ip3, stability) | `build/gnss_lna/tb_*.spice` | xschem |
| `blocks/gnss_lna/layout.py`, `layout/` | `build/gnss_lna/gnss_lna.gds` | KLayout's Python module |
| `build/gnss_lna/gnss_lna.gds` | `build/gnss_lna/gnss_lna_wired.spice`, the netlist that the sign-off simulates | `make wired`: Magic's extraction (`signoff extract`), with the wiring to each npn13G2 terminal from `layout/wire_r.py` |
| `build/magic/gnss_lna.spice` (Magic's extraction) | `blocks/gnss_lna/parasitics.toml` (committed), the net capacitances that Scry counts | `make parasitics` |

Every size lives in `sizes.toml`, which `make size` writes from the design
file and the layout's net capacitances. The schematic reads it through `tcleval()` attributes, the testbenches
take the board parts from it, and the layout script draws from it. Change a
choice in `design.toml`, run `make size` and then `make signoff`. The first-cut
sizes and their hand calculation are in `doc/first_cut.rst`.

When you change the layout, run `make wired parasitics` and then `make
size`, and repeat with the layout of the new sizes until
`blocks/gnss_lna/parasitics.toml` no longer changes (`doc/sizing.rst`, Net
capacitances of the layout). The sign-off fails where the committed file
differs from the one written from its own extraction.

The layout places every group from the sizes (`doc/layout.rst`). `make
variants` builds 74 single-size changes of the committed sizes, each in its own
copy under `build/variants/`, and runs the kit's DRC and LVS on each. Its last
whole run, at commit cc9b3ef, took 9 minutes with 4 jobs, and it is not part
of CI. `make spec-variants` sizes ten
band and board variants of the specification and holds Scry's predictions
against the testbenches (`doc/spec_variants.rst`). Its run with `JOBS=4` at
commit 44352d6 took 3 minutes, and it is not part of CI either.

While you work on a bench, `signoff sim signoff/gnss_lna.toml sparam --corner
tt --schematic` runs one bench at one corner on the schematic and prints its
figures. It is not a sign-off.

## Specification

The limits are locked. `signoff/gnss_lna.limits.toml` and
`specs/l1_lna.limits.toml` are exact copies of the locked files and are never
edited; `signoff run` compares them with the lock. Every binding row must hold
in both bands at every corner after extraction. A row that is not met yet, and
every bench, block or fault that is not built yet, is a row of
`signoff/pending` with its reason.

If you change Scry, a block or a testbench, read `DEVELOPERS.md` first.

## Layout of the repository

| Folder | Holds |
|---|---|
| `scry/` | the sizing tool and the benches' scripts |
| `blocks/gnss_lna/` | design file, net capacitances of the layout, device facts, sizes, schematic, symbol, testbenches and layout script |
| `layout/` | the project's own layout primitives and rule scripts (LU.b, spacing beside wide lines) |
| `signoff/` | the sign-off configuration, the copied limits and the pending list |
| `specs/` | the copied specification of l1_lna |
| `tests/` | pytest, with `cases/` for inputs written here and `faults/` for the planted patches |
| `doc/` | sizing guide, Scry's report, first-cut calculation, testbenches, layout, specification variants, the closure pages of IIP3 and nf_l1 and the design review table |
