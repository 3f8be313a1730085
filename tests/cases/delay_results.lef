# two macros for the results tests
VERSION 5.8 ;
MACRO plest_lsdn12_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 3.780 ;
  SITE plest_site ;
END plest_lsdn12_1
MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
END sg13g2_inv_1
MACRO no_size_1
  CLASS CORE ;
END no_size_1
MACRO garbled_1
  CLASS CORE ;
  SIZE 0.96 3.78 ;
END garbled_1
MACRO unit_1
  CLASS CORE ;
  SIZE 0.96um BY 3.78 ;
END unit_1
END LIBRARY
