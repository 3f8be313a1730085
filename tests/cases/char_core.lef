VERSION 5.7 ;
SITE plest_site
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
END plest_site

MACRO plest_lsdn12_1
  CLASS CORE ;
  SIZE 4.320 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
  END A
END plest_lsdn12_1

MACRO plest_tiehi_1
  SIZE 1.440 BY 3.780 ;
END plest_tiehi_1

MACRO plest_tielo_1
  SIZE 1.920 BY 3.780 ;
END plest_tielo_1

MACRO plest_tap_1
  SIZE 0.960 BY 3.780 ;
END plest_tap_1

MACRO plest_fill_1
  SIZE 0.480 BY 3.780 ;
END plest_fill_1

MACRO plest_fill_2
  SIZE 0.960 BY 3.780 ;
END plest_fill_2

MACRO plest_fill_4
  SIZE 1.920 BY 3.780 ;
END plest_fill_4
