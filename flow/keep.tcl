# The always-on part is made of kit cells instantiated by hand, and they stay as written in the
# RTL, with no resizing, cloning or renaming. The clock tree must reconnect the clock pins of the
# two synchroniser stages and the clock inverter, so those three are left free.
set_dont_touch [get_cells *]
unset_dont_touch [get_cells {awake_stage running_stage clock_invert}]
