VERSION 5.7 ;
MACRO tc_buf
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 16.320 BY 3.780 ;
END tc_buf
END LIBRARY
