# OpenSTA: read each Liberty file listed in $TTW_LIBERTY_FILES (separated by the path separator ':'
# or newlines). Run:  TTW_LIBERTY_FILES=a.lib:b.lib sta -no_init -no_splash -exit sta_read.tcl
# Prints "ttw_read: FILE" before each file so that a warning can be attributed to its file, and
# "ttw_done" when all files were read. Any "Warning"/"Error" line is a failure for ttw.checks.
if {![info exists env(TTW_LIBERTY_FILES)] || [string trim $env(TTW_LIBERTY_FILES)] eq ""} {
  puts "Error: TTW_LIBERTY_FILES is not set"
  exit 1
}
foreach f [split $env(TTW_LIBERTY_FILES) ":\n"] {
  if {$f eq ""} { continue }
  puts "ttw_read: $f"
  if {[catch {read_liberty $f} msg]} {
    puts "Error: $f: $msg"
    exit 1
  }
}
puts "ttw_done"
