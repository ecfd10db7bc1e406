cell tc_lsdrv_b corner typ_1p20V_25C inputs A power {0 2000.0 1 1000.0}
