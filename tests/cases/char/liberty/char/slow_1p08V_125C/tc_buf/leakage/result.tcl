cell tc_buf corner slow_1p08V_125C inputs A power {0 9000.0 1 7000.0}
