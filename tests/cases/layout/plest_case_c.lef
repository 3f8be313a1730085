VERSION 5.7 ;
MACRO plest_case_c
  CLASS CORE ;
  SIZE 0.960 BY 3.780 ;
