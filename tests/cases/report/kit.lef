# hand-made kit LEF for the report tests
MACRO sg13g2_and2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sg13g2_and2_1 0 0 ;
  SIZE 2.4 BY 3.78 ;
END sg13g2_and2_1

MACRO sg13g2_and2_2
  CLASS CORE ;
  SIZE 2.88 BY 3.78 ;
END sg13g2_and2_2
