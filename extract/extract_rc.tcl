# ---------------------------------------------------------------------------
# extract_rc.tcl - Magic extraction of one standard cell
# ---------------------------------------------------------------------------
# Run from the repository root, with LAYOUT and MAGICRC the paths that
# celltiming kit prints for mag and magicrc:
#   CELL=NAME MAG=LAYOUT STYLE=rc magic -dnull -noconsole \
#     -rcfile MAGICRC extract/extract_rc.tcl
# Environment (read through Tcl's env array):
#   CELL     full cell name (required)
#   MAG      the cell's layout in the kit (required)
#   STYLE    rc (default) | c | rc_all
#   OUT      netlist to write (default build/netlists/CELL.STYLE.spice)
#   RUN_DIR  run folder for .ext/.res.ext files (default build/extract/STYLE/CELL)
# The wrapper extract/extract.sh keeps the Magic log in the run folder and
# fails on any error in it.

# Settings, fixed for every cell
# Rails and wells get no resistance in style rc: in a row the rails run on
# through every cell and are fed by the power grid, and the wells carry no
# signal current. They keep their capacitance.
set rail_nets {VPWR VGND VPB VNB}
# Every coupling capacitance is kept, however small.
set cap_threshold 0
# ngspice format writes the "floating node" remark as a $ comment; the
# spice3 format leaves a bare **FLOATING that ngspice rejects.
set netlist_format ngspice

# Fail with a message and a non-zero exit
proc fail {message} {
    puts stderr "Error: extract_rc.tcl: $message"
    exit 1
}

# Environment
if {![info exists env(CELL)] || $env(CELL) eq ""} { fail "CELL is not set" }
if {![info exists env(MAG)] || $env(MAG) eq ""} { fail "MAG is not set" }
set cell $env(CELL)
set style rc
if {[info exists env(STYLE)] && $env(STYLE) ne ""} { set style $env(STYLE) }
if {[lsearch -exact {rc c rc_all} $style] < 0} {
    fail "unknown STYLE '$style' (rc, c or rc_all)"
}
set out [file normalize "build/netlists/$cell.$style.spice"]
if {[info exists env(OUT)] && $env(OUT) ne ""} { set out [file normalize $env(OUT)] }
set run_dir [file normalize "build/extract/$style/$cell"]
if {[info exists env(RUN_DIR)] && $env(RUN_DIR) ne ""} { set run_dir [file normalize $env(RUN_DIR)] }
set mag_file [file normalize $env(MAG)]
if {![file readable $mag_file]} { fail "no layout $mag_file" }

# Run folder
# Magic writes .ext files beside the .mag unless told otherwise; the kit
# must stay untouched, so every file goes to the run folder.
file mkdir $run_dir
file mkdir [file dirname $out]
file delete -force $out
cd $run_dir
foreach old [glob -nocomplain *.ext *.nodes *.sim] { file delete $old }
extract path $run_dir

# Put capacitor lines in a fixed order
# Magic writes the coupling capacitors in an order that changes from run to
# run; sorting each run of C lines and renumbering them makes a re-extraction
# byte-identical, so nothing keyed on the netlist's text sees a change.
proc sort_capacitors {path} {
    set file [open $path r]
    set lines [split [string trimright [read $file] "\n"] "\n"]
    close $file
    set result {}
    set block {}
    foreach line [concat $lines [list ""]] {
        if {[regexp {^C[0-9]+ (.*)$} $line -> rest]} {
            lappend block $rest
            continue
        }
        foreach rest [lsort $block] { lappend result [list C $rest] }
        set block {}
        lappend result [list {} $line]
    }
    set number 0
    set file [open $path w]
    foreach entry [lrange $result 0 end-1] {
        lassign $entry kind text
        if {$kind eq "C"} {
            puts $file "C$number $text"
            incr number
        } else {
            puts $file $text
        }
    }
    close $file
}

# Load cell
# Layout locks off: the kit's layout is only read here, and a second run of
# the same cell would otherwise meet the first one's lock, open it read-only
# and come back with no cell loaded
locking disable
load $mag_file
if {[cellname list self] ne $cell} { fail "loaded [cellname list self], not $cell" }
select top cell
puts "extract_rc.tcl: cell $cell style $style"

# Extract
if {$style eq "c"} {
    extract no resistance
    extract all
} else {
    extract do resistance
    extract all
    if {$style eq "rc"} {
        foreach net $rail_nets { extresist ignore $net }
    }
    extresist all
}

# Write netlist
ext2spice format $netlist_format
ext2spice cthresh $cap_threshold
ext2spice subcircuit top on
ext2spice extresist [expr {$style eq "c" ? "off" : "on"}]
ext2spice -o $out

if {![file exists $out]} { fail "ext2spice wrote no $out" }
sort_capacitors $out
puts "extract_rc.tcl: wrote $out"
quit -noprompt
