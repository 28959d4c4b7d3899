# flat extraction of the built pa_core, capacitance only, as the fingers come
drc off
crashbackups stop
gds read pa_core.gds
load pa_core
select top cell
expand
flatten pa_core_flat
load pa_core_flat
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o pa_core_fingers.spice
quit -noprompt
