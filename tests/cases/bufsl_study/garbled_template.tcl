# Row template with a garbled NWell edge
set template(site_width) 0.480
set template(site_height) 3.780
set template(nwell_y0) 1.75.0
set template(tap_vdd_y0) 3.630
