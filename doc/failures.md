# Design failures

Each entry is a failure met while building ginra, with its cause and the fix.

## gm/ID sweep wrote no table

The first sweep deck computed the drain current as `let id = -1i(vd)`, which ngspice parses as an imaginary constant, so the vector was never made and wrdata wrote nothing. The product is now written `-1*i(vd)`, and the script fails when the data file is missing rather than writing an empty table.
