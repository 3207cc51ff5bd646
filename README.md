# Wadtile

Wadtile is a Python layout library for SKY130. It is an array compiler: each
tiled structure is written once as a placement description, and from that
description the tiler writes GDS and the netlister writes SPICE. Its first
client block is a ramp-based 7-bit phase interpolator at 1.8 V. The
"Wadtile library guide" and the "Design review table" are in `doc/`, and the
interpolator's design description "Ramp phase interpolator" is in
`designs/interpolator/`.

## Set-up

On a fresh machine of the project's kind, run these two commands from the
project's root.

    make
    make test

`make` makes a Python venv in `build/venv` that sees the system's `klayout`,
`numpy` and `jinja2`, installs the project and `pytest` into it, builds every
GDS and SPICE view into `build/gds` and `build/spice`, with the schematic
views of the blocks held on their schematics, and writes the bench decks
from their templates into `build/benches`. `make test` runs the pytest
suite, then the ring check `make ring-check` on the built GDS, then checks
that the sizing script's generated files are up to date, then `signoff run`
on each configuration, and prints each verdict and the pending list
`signoff/pending`. `.ci/run` does the same from a clean build.

`make sizing` runs the interpolator's sizing script and writes its
generated files into `designs/interpolator/`. Its tables are in the
design description "Ramp phase interpolator", section Sizing.

## Tools the project needs

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the benches at every corner |
| KLayout's Python module `klayout.db` | the leaf generators and the build |
| `jinja2` | the bench decks, written from the library's cell list |
| Magic, Netgen, ngspice, KLayout | run by `signoff` |
| the sky130A kit under `PDK_ROOT` | rules, models and decks |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. A run
that ends `SIGNOFF OPEN` has failed only on rows of `signoff/pending`, which
is the list of everything not met or not built yet.

No named package was replaced by another: every Python package the project
imports was served under its own name.

## Configurations

| configuration | what it signs off | run by |
|---|---|---|
| `signoff/library.toml` | every library cell and matched array, with the leaf benches, the `mirror` bench, the reference string's `string` and `tap_settling` benches, the MIM bank's `mim` bench and coupling check, and the faults `ring_deleted`, `ladder_short_lvs`, `ladder_short_taps` and `mim_spacing` | `make test` |
| `signoff/v2i.toml` | the interpolator's V2I and the library's dynamic flip-flop, held on their schematics, with the `v2i` bench from each corner's operating point, the `v2i_power_up` bench and the `dynamic_flip_flop` bench; named `interpolator-v2i` as a variant of the interpolator | `make test` |
| `signoff/interpolator.toml` | the interpolator, with `codes`, `ramp` and `mismatch` | `make test` |
| `signoff/interpolator_mc.toml` | the interpolator's 40-run Monte Carlo | `make mc40` |

The limits files `signoff/*.limits.toml` are locked and copied unchanged.
