# Port delays count from the clock's mean arrival at the registers, which is known only once the
# tree is built, so the SDC is read again before the timing repair that CTS skipped.
set ::clock_tree_built 1
source [file join [file dirname [info script]] thurcmp_seq.sdc]
repair_timing_helper
detailed_placement
