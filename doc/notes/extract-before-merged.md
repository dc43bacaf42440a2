# Extraction refused before the merged netlist existed

The first CI run on a clean clone stopped in `make extract`. Both configurations named
build/merged/vco_core.spice as the core's extracted netlist, and `signoff extract` refused to run
while that file was missing, but the file is made from the extraction itself. The path is now the
configuration variable `merged`, and `make extract` runs `signoff extract -D merged=""`, which reads
Magic's own extraction, before `layout/merge.py` writes the merged netlist.
