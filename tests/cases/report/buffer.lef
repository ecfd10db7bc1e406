VERSION 5.7 ;
MACRO study_buf_2
  CLASS CORE ;
  SIZE 4.8 BY 3.78 ;
END study_buf_2

MACRO study_inv
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END study_inv

MACRO study_buf
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.4 BY 3.78 ;
END study_buf

MACRO study_buf_4
  CLASS CORE ;
  SIZE 9.6 BY 3.78 ;
END study_buf_4

MACRO study_garbled
  CLASS CORE ;
  SIZE 2.4 BY ;
END study_garbled

MACRO study_sizeless
  CLASS CORE ;
END study_sizeless

MACRO study_open
  CLASS CORE ;
  SIZE 1.0 BY 3.78 ;
END LIBRARY
