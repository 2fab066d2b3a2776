<!-- ------------------------------------------------------------------------
  README.md   what sibling-tiles is and how to build it
------------------------------------------------------------------------- -->

# sibling-tiles

## 1. What it is

sibling-tiles is a Tcl library that runs inside Magic 8.3 on the SKY130 PDK
(sky130A). It tiles hand-drawn leaf cells into analog layout primitives. Each
primitive writes its own SPICE netlist from its parameters, so netgen compares
the layout with what the library meant to draw. The library is to be proved
on the preamplifier and shaper of a silicon drift detector readout channel,
laid out whole.

The primitives built today are the guard ring (`tiles::ring`), the
interdigitated current mirror in one or more rows (`tiles::mirror`), the
common-centroid pair (`tiles::pair`), the MIM capacitor array
(`tiles::cap_array`), the resistor string with taps
(`tiles::res_array`) of xhigh_po or n-diffusion leaves and the series
stack of MOS leaves on one gate (`tiles::stack`). The mirror's option
`-series S` makes each unit of its ratio a string of S leaves in series,
joined as the stack joins its strings. The CSA's reset
element and its pole-zero copy (reset_csa) are built. The channel's
first schematic, schematics/sdd_channel.spice, holds the bias block
(schematics/bias.spice) and the charge-sensitive preamplifier
(schematics/csa.spice), with the noise, step, supply and start-up benches,
and the shaper follows.
signoff/pending lists every part that is not built or not met.

## 2. Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root.

    make          builds every GDS and netlist under build/
    make sizing   writes sizing/report.md again from the kit's models
    make check-rings
                  checks that every built cell sits inside its guard ring
    make test     builds, writes the sizing report, runs both sign-off runs,
                  then the unit tests and the guard-ring check, and prints
                  the time of each step

`make` writes build/gds/CELL.gds, build/mag/CELL.mag, build/spice/CELL.spice
and build/manifest/CELL.tcl for each instance that the Makefile's PRIMITIVES
lists. Nothing under build/ is committed. `.ci/run` is what CI runs. It also
installs the Debian packages that are missing and stops with a message when a
tool or the kit is missing.

## 3. Tools the project needs

The table below lists the tools. Each must be on PATH, and PDK_ROOT must hold
sky130A.

| tool | use |
|---|---|
| magic 8.3 | runs the library, writes .mag and GDS |
| netgen, klayout | used by `signoff` for LVS and DRC |
| Python with KLayout's module | the guard-ring check; PYTHON_EXE names it, python3 by default |
| ngspice | benches, the sizing script, and the unit tests of the benches on ideal stand-ins |
| tclsh 8.6 with tcllib | the sizing script and unit tests |
| signoff | the project's sign-off |

`signoff` is the project's sign-off. `make test` runs
`signoff run signoff/primitives.toml` and `signoff run signoff/sdd_channel.toml`
whole. Only a run whose last line is SIGNOFF PASS is signed off. A run that
ends SIGNOFF OPEN has failed items, each held by a row of signoff/pending.
The unit tests simulate nothing of the design. Each hand comparison reads
its figures from the sign-off runs that the same `make test` made, under
build/signoff, and fails when a run is missing or older than its benches.

## 4. Folders

The folders follow the flow of data, from leaf cells to signed-off layout.

| folder | contents |
|---|---|
| leaf/ | leaf cells (.mag), their paint commands (draw.tcl) and facts (leaf.tcl) |
| tiles/ | the library, loaded with `package require sibling_tiles` |
| blocks/ | the recipe of every built instance and the script that builds one |
| schematics/ | hand-written SPICE of the channel's blocks, which instantiate the built primitives |
| sizing/ | the sizing script, its ngspice decks and its generated report |
| benches/ | ngspice decks that print `name = number`, and the Tcl scripts that signoff runs after some of them |
| checks/ | the guard-ring check, in KLayout's Python |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | tcltest suites, inputs in tests/cases, fault patches in tests/faults |
| doc/ | the design review table and the rules added to the plan |
