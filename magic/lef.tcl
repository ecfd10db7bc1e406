# LEF writer for one cell

set cell $env(CELL)
set source cells/$cell/$cell.mag
set output build/views/$cell.lef
if {![file exists $source]} {
    puts stderr "lef: no layout $source"
    exit 1
}
file mkdir [file dirname $output]

# Read without file locks, because parallel jobs open the same .mag and a
# read-only copy makes Magic write LEF without its header
locking disable

# Read the layout and write the abstract
load $source -silent
select top cell
lef write $output -toplayer -nomaster
if {![file exists $output]} {
    puts stderr "lef: magic wrote no $output"
    exit 1
}
puts "lef: wrote $output"
quit -noprompt
