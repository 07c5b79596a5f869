# nokit_cell pins, for the CDL tests
VERSION 5.7 ;
MACRO nokit_other
  PIN Z
    DIRECTION OUTPUT ;
  END Z
END nokit_other
MACRO nokit_cell
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.0 0.0 0.1 0.1 ;
    END
  END A
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.0 0.0 0.1 0.1 ;
  END
END nokit_cell
END LIBRARY
