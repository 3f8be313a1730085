VERSION 5.7 ;
MACRO plest_case_a
  CLASS CORE ;
  SIZE 0.480 BY 3.780 ;
END plest_case_a
END LIBRARY
