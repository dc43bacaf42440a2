# Contact arrays off the manufacturing grid

The first drawing of vco_core failed DRC with about 900 errors on licon, mcon and via spacing and
width (licon.2, ct.1, mcon.2 in KLayout's and Magic's rules). Each array was centred in its box,
which put its first cut between 5 nm grid points, and the two edges of every cut were then snapped
on their own. Some cuts came out 0.165 um wide with 0.165 um between them.

The script now snaps the origin of each array and of each column of source and drain contacts to the
grid, and steps from it by whole multiples of the cut pitch, so every cut keeps its drawn size and
spacing.
