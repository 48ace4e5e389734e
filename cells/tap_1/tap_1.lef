VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tap_1
  CLASS CORE WELLTAP ;
  FOREIGN tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 2.380 ;
  SYMMETRY X Y ;
  SITE probefabric_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 1.060 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.060 0.920 2.380 ;
      LAYER met1 ;
        RECT 0.000 2.140 0.920 2.620 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 0.920 0.085 ;
        RECT 0.000 2.295 0.920 2.465 ;
        RECT 0.375 -0.085 0.545 0.765 ;
        RECT 0.375 0.515 0.545 0.845 ;
        RECT 0.375 1.535 0.545 1.865 ;
        RECT 0.375 1.615 0.545 2.465 ;
  END
END tap_1

END LIBRARY
