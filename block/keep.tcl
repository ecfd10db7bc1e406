# Keep the ivlane cells and the long nets as written

# Hold the ivlane instances and the long nets, so that no repair or resizing step rewrites
# them. The kit flip-flops stay free, because a held load stops the resizer from buffering
# rst_n and clk (RSZ-3006). This runs before the floorplan and again after the power grid.
set held [get_cells -filter "ref_name =~ iv_*" *]
set long_nets [get_nets {lane[*] full_line}]
if {[llength $long_nets] != 9} {
    error "keep: found [llength $long_nets] of the 9 long nets (lane\[0\] to lane\[7\], full_line)"
}
set_dont_touch $held
set_dont_touch $long_nets
puts "keep: [llength $held] ivlane instances and [llength $long_nets] nets held"
