# the file comes from the Tcl variable liberty_file, else from LIBERTY_FILE
if {![info exists liberty_file]} {
  if {![info exists ::env(LIBERTY_FILE)] || $::env(LIBERTY_FILE) eq ""} {
    puts stderr "Error: set liberty_file or LIBERTY_FILE to the Liberty file to read"
    exit 2
  }
  set liberty_file $::env(LIBERTY_FILE)
}
if {![file readable $liberty_file]} {
  puts stderr "Error: cannot read $liberty_file"
  exit 2
}

# warnings go to the report, so capture it to count them
sta::redirect_string_begin
set failed [catch {read_liberty $liberty_file} message]
set report [sta::redirect_string_end]
puts -nonewline $report

if {$failed} {
  puts stderr $message
  exit 1
}
if {[regexp -line {^(Warning|Error)} $report]} {
  puts stderr "Error: $liberty_file gave warnings"
  exit 1
}

set cells [get_lib_cells */*]
if {[llength $cells] == 0} {
  puts stderr "Error: $liberty_file holds no cells"
  exit 1
}
puts "read [llength $cells] cells from $liberty_file"
