VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_1
  CLASS CORE ;
  FOREIGN inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE probefabric_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.935 0.315 1.275 ;
        RECT 0.145 0.935 0.545 1.105 ;
        RECT 0.295 0.935 0.625 1.105 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.060 1.380 2.380 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.380 2.620 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.345 1.005 0.675 ;
        RECT 0.835 0.425 1.005 1.955 ;
        RECT 0.835 1.365 1.005 1.695 ;
        RECT 0.835 1.705 1.005 2.035 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.000 2.295 1.380 2.465 ;
        RECT 0.375 -0.085 0.545 0.595 ;
        RECT 0.375 0.345 0.545 0.675 ;
        RECT 0.375 1.535 0.545 1.865 ;
        RECT 0.375 1.615 0.545 2.465 ;
  END
END inv_1

END LIBRARY
