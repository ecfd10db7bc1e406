# GDS writer for one cell

set cell $env(CELL)
set source cells/$cell/$cell.mag
set output build/gds/$cell.gds
if {![file exists $source]} {
    puts stderr "gds: no layout $source"
    exit 1
}
file mkdir [file dirname $output]

# Read without file locks, because parallel jobs open the same .mag and a
# read-only copy makes Magic write LEF without its header
locking disable

# Read the layout and write the stream
load $source -silent
select top cell
gds write $output
if {![file exists $output]} {
    puts stderr "gds: magic wrote no $output"
    exit 1
}
puts "gds: wrote $output"
quit -noprompt
