# Row template for the header study tests, in um
set template(site_width) 0.480
set template(site_height) 3.780
set template(nwell_y0) 1.750
set template(tap_vdd_y0) 3.630
