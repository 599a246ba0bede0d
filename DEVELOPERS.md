# Working on Scry

This page is for you if you change Scry, a block or a testbench. The user guide
is README.md.

## Tests

`make test` sets up `build/venv` and runs pytest on `tests/`. Every check or
measurement that the project writes is product code, and its tests hold:

- a case just past each limit that the code enforces, on both sides where
  there are two;
- unequal values in both orders wherever the code picks a worst, least or
  greatest value;
- a missing and a garbled input, each of which must fail with a clear message.

Inputs that the project writes go in `tests/cases/`, files taken from
elsewhere in `tests/fixtures/` (add them with `git add -f` where .gitignore
hides their kind). A test of a wrong kit name uses the made-up name `nokit`.
A case that fails stays in the suite as a listed miss; it is never swapped for
one that passes.

## Simulations

Every ngspice run goes through `scry.spice`: one ngspice thread a run, one run
folder a worker, and no more parallel runs than the free cores. Limits are
counts (points, steps, samples), never seconds. A run that fails, prints an
error, drops a line or gives NaN raises; it is never read as a zero.

## Studies outside CI

Four studies run on demand and are not part of CI. `make variants` builds the
fixed size variants of `tests/cases/size_variants.toml` through DRC and LVS
(`doc/layout.rst`). `make spec-variants` sizes the specification variants of
`tests/cases/spec_variants/` and holds Scry's predictions against the sparam,
gain and noise testbenches (`doc/spec_variants.rst`). `python -m scry.contrib
im3|noise` splits IM3 or output noise by device on an extracted netlist
(`doc/contributions.rst`). `python -m scry.wiring` runs the sparam bench on
Magic's netlist with and without the measured HBT wiring (`doc/wiring.rst`).
`make impedances` holds step 2's input-stage model against the schematic node
by node, and `python -m scry.step3study` holds each part of step 3's reduced
model against ngspice on the schematic beside the balance check's sweep
(`doc/sizing.rst`). When you change a size, rerun the variants, and when you
change Scry's models, rerun the specification variants. When you change the
input pair's layout, rerun `make wired`, which the sign-off depends on.

## Generated files

`blocks/gnss_lna/sizes.toml`, `blocks/gnss_lna/facts.json` and
`doc/scry/gnss_lna.md` are written by `make size` and say so in their first
lines. Never edit them. The sign-off sizes the block again into `build/` and
fails where a committed file differs, so commit them together with the change
that moved them.

`blocks/gnss_lna/parasitics.toml` is written by `make parasitics` from
Magic's extraction of the current layout, and `make size` reads it. After a
change of the layout, write it again, size again and rebuild the layout until
the file stays as it is, and commit it with the sizes, the facts and the
report. The sign-off writes it from its own extraction and fails where the
committed file differs.

`scry size` writes into a staging folder under its runs folder and puts the
sizes, the facts and the report in place only when its checks hold. A
refused sizing goes to `build/scry/BLOCK/refused/` (`--refused` names
another folder), and `make size` sizes first into
`build/scry/gnss_lna/candidate/`, so that a refusal leaves every committed
file as it was.

The limits files of `tests/cases/spec_variants/` are written by `python -m
scry.specvariants write tests/cases/spec_variants/family.toml` and say so.
Run it again when the family file or the locked limits change, because a test
compares them.

The sizes and the facts record the corners they were made at. `scry size`
refuses to overwrite them from a limits file whose corners differ, and names
the corner that differs; give `--sizes` and `--facts` other files to size at
fewer corners while you explore. The report names the corners it ran.

## The pending list

`signoff/pending` holds one row per figure that is not met and per part of
the specification that is not built yet, each with a plain reason. A row
leaves the list only in the commit that builds or meets its part. A row whose
reason starts with `tool:` says what the sign-off command left out and what
stands in for it.

## Planted faults

A fault is a patch under `tests/faults/` whose first lines say that it is a
deliberate test bug. The sign-off applies it to a copy of the project, runs
the entry's build and expects the named check to fail. A fault that the
design is too robust to show is listed as a miss; the design is never made
weaker so that a fault gets caught. Because `sizes.toml` is generated, a
patch to it must be written again when `make size` changes its lines.
