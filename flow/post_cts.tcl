# Timing repair after the tree

# The SDC is read again with the tree built, so that the port delays count
# from the registers' mean clock arrival before repair_timing sees them.
set ::clock_tree_built 1
source $::env(TOPAL_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
