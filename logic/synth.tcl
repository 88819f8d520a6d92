yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/logic
set sources {
  logic/thurcmp_seq_pkg.sv
  logic/thurcmp_seq_always.sv
  logic/thurcmp_seq_core.sv
}
set parts {thurcmp_seq_always thurcmp_seq_core}

# abc hangs on a long TMPDIR
set ::env(TMPDIR) /tmp

foreach path [list $liberty {*}$sources] {
  if {![file readable $path]} {
    error "synth: cannot read $path"
  }
}
file mkdir $out

# READ
# The always-on part is instantiated by hand from kit cells, so the library cells are read as
# blackboxes.
read_liberty -lib $liberty

# The parts are separate tops because they sit on different supplies. The top module only wires
# them together and is written by hand in SPICE.
read_slang --threads 1 {*}[concat {*}[lmap part $parts {list --top $part}]] {*}$sources

# GENERIC
# Both parts are kept, so neither may be taken as the only top.
setattr -mod -unset top {*}$parts
hierarchy -check
synth

# MAPPING
dfflibmap -liberty $liberty
opt -purge
abc -liberty $liberty
opt_clean -purge
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets
opt_clean -purge

# CHECKS
check -assert
hierarchy -check
tee -o $out/thurcmp_seq.stat stat -liberty $liberty

# cell budget of both parts
select -assert-max 50 t:*

write_verilog -noattr -noexpr $out/thurcmp_seq.v
