cell tc_buf corner slow_1p08V_125C inputs A power {0 2000.0 1 1000.0}
