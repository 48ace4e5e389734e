VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buf_2
  CLASS CORE ;
  FOREIGN buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.380 ;
  SYMMETRY X Y ;
  SITE probefabric_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.525 0.935 0.855 1.105 ;
        RECT 0.605 0.935 1.005 1.105 ;
        RECT 0.835 0.765 1.005 1.105 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.760 1.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.060 2.760 2.380 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 2.760 2.620 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.755 0.345 1.925 0.675 ;
        RECT 1.755 0.425 1.925 1.955 ;
        RECT 1.755 1.365 1.925 1.695 ;
        RECT 1.755 1.705 1.925 2.035 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.760 0.085 ;
        RECT 0.000 2.295 2.760 2.465 ;
        RECT 0.145 0.425 0.315 1.445 ;
        RECT 0.145 0.425 0.545 0.595 ;
        RECT 0.145 1.275 1.465 1.445 ;
        RECT 0.295 0.425 0.625 0.595 ;
        RECT 0.375 1.275 0.545 1.955 ;
        RECT 0.375 1.365 0.545 1.695 ;
        RECT 0.375 1.705 0.545 2.035 ;
        RECT 0.985 0.425 1.315 0.595 ;
        RECT 1.065 0.425 1.465 0.595 ;
        RECT 1.065 1.705 1.235 2.035 ;
        RECT 1.065 1.785 1.235 2.465 ;
        RECT 1.295 -0.085 1.465 0.595 ;
        RECT 1.295 0.855 1.465 1.185 ;
        RECT 1.295 0.935 1.465 1.445 ;
        RECT 2.215 -0.085 2.385 0.595 ;
        RECT 2.215 0.345 2.385 0.675 ;
        RECT 2.215 1.365 2.385 1.695 ;
        RECT 2.215 1.445 2.385 2.465 ;
        RECT 2.215 1.705 2.385 2.035 ;
  END
END buf_2

END LIBRARY
