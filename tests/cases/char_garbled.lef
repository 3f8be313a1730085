VERSION 5.7 ;
MACRO plest_tiehi_1
  SIZE 1.440 3.780 ;
END plest_tiehi_1
