# xschem netlisted the blocks without a .subckt

The first netlists of the leaf blocks came out as flat decks, with no
.subckt line, so the SPICE levels above could not instantiate them. The
variable that makes xschem wrap the top schematic in a subcircuit is
top_is_subckt (set on the command line with --tcl). xschem also exits with
status 1 and writes nothing when HOME has no .xschem folder, which is the
case in CI. The Makefile sets the variable and creates the folder.
