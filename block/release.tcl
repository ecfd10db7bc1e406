# Release the ivlane cells for the power grid

# global_connect skips an instance that is held (ODB-0383), and its rails would then stay
# off VDD and VSS, so the hold is lifted while the grid is built and set again after it.
set held [get_cells -filter "ref_name =~ iv_*" *]
unset_dont_touch $held
puts "release: [llength $held] ivlane instances released for the power grid"
