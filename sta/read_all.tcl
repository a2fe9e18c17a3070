# ---------------------------------------------------------------------------
# read_all.tcl - read each named Liberty into OpenSTA
# ---------------------------------------------------------------------------
# sta takes nothing after its command file, so the files come from the
# environment as a Tcl list: CT_LIBERTY_FILES="a.lib b.lib". A caller that
# sources this script with argv set names them there instead.
#
#   CT_LIBERTY_FILES=out/tt_025C_1v80.lib sta -no_init -no_splash -exit sta/read_all.tcl

set liberty_files $argv
if {[llength $liberty_files] == 0 && [info exists ::env(CT_LIBERTY_FILES)]} {
  set liberty_files $::env(CT_LIBERTY_FILES)
}
if {[llength $liberty_files] == 0} {
  puts "Error: read_all.tcl: no Liberty file named; set CT_LIBERTY_FILES"
  exit 1
}

foreach liberty_file $liberty_files {
  if {![file readable $liberty_file]} {
    puts "Error: read_all.tcl: cannot read $liberty_file"
    exit 1
  }
  # A library that sta accepts but that holds no cell is still a failure
  set cells_before [llength [get_lib_cells -quiet */*]]
  read_liberty $liberty_file
  set cells_read [expr {[llength [get_lib_cells -quiet */*]] - $cells_before}]
  if {$cells_read == 0} {
    puts "Error: read_all.tcl: $liberty_file holds no cell"
    exit 1
  }
  puts "read_all.tcl: read $liberty_file, $cells_read cells"
}
