VERSION 5.7 ;
MACRO tc_lsdrv_b
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 9.600 BY 3.780 ;
END tc_lsdrv_b
END LIBRARY
