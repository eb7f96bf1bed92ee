crashbackups stop
drc off
gds read fullrate_stage.gds
load fullrate_stage
select top cell

extract do local
extract no resistance
extract all

# hierarchical and without wiring for netgen
ext2spice lvs
ext2spice -o fullrate_stage_lvs.spice

# flat, every coupling kept
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o fullrate_stage.spice

# the retime flop alone, for the driver's edge run
load output_flop
select top cell
extract all
ext2spice -o output_flop.spice

quit -noprompt
