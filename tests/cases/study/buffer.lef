MACRO study_inv
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END study_inv

MACRO study_buf
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.4 BY 3.78 ;
END study_buf
