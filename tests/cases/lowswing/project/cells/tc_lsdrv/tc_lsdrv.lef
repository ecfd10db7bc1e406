VERSION 5.7 ;
MACRO tc_lsdrv
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 8.640 BY 3.780 ;
END tc_lsdrv
END LIBRARY
