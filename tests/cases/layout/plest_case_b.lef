VERSION 5.7 ;
MACRO plest_case_b
  CLASS CORE ;
  SIZE 0.960 BY 3.780 ;
END plest_case_b
END LIBRARY
