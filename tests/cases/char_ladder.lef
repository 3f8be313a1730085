VERSION 5.7 ;
SITE plest_ladder_site
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
END plest_ladder_site

MACRO plest_lsup24_1
  CLASS CORE ;
  SIZE 7.680 BY 3.780 ;
END plest_lsup24_1

MACRO plest_tapladder_1
  SIZE 0.960 BY 3.780 ;
END plest_tapladder_1

MACRO plest_fillladder_1
  SIZE 0.480 BY 3.780 ;
END plest_fillladder_1

MACRO plest_fillladder_2
  SIZE 0.960 BY 3.780 ;
END plest_fillladder_2

MACRO plest_fillladder_4
  SIZE 1.920 BY 3.780 ;
END plest_fillladder_4

END LIBRARY
