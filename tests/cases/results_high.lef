# a high-row macro for the results tests
VERSION 5.8 ;
MACRO plest_isolo_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 3.780 ;
  SITE plest_hv_site ;
END plest_isolo_1
END LIBRARY
