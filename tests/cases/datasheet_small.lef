# Small LEF for the datasheet tests
VERSION 5.7 ;
SITE burail_dbl
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 5.440 ;
END burail_dbl

MACRO burail_test_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 5.440 ;
  SITE burail_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
  END VGND
END burail_test_1

END LIBRARY
