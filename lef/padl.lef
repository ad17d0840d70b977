VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO padl_bufinv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN padl_bufinv_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.79 0.62 2.01 1.57 ;
        RECT 2.52 1.55 2.68 1.81 ;
        RECT 1.79 1.57 2.52 1.79 ;
        RECT 1.79 1.79 2.01 3.065 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.92 0.67 4.14 3.095 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.17 0.67 0.39 3.095 ;
    END
  END X_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.71 2.155 0.87 3.28 ;
        RECT 3.44 2.155 3.6 3.56 ;
        RECT 2.42 2.465 2.58 3.56 ;
        RECT 0.71 3.28 1.06 3.56 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.71 0.22 0.87 1.27 ;
        RECT 2.2 0.22 2.58 0.5 ;
        RECT 3.44 0.22 3.6 1.27 ;
        RECT 2.42 0.5 2.58 1.005 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.31 0.62 1.47 3.065 ;
      RECT 2.93 0.745 3.09 1.6 ;
      RECT 0.58 1.55 0.74 1.6 ;
      RECT 3.55 1.55 3.71 1.81 ;
      RECT 0.58 1.6 1.31 1.76 ;
      RECT 2.93 1.6 3.55 1.76 ;
      RECT 0.58 1.76 0.74 1.81 ;
      RECT 2.93 1.76 3.09 3.065 ;
  END
END padl_bufinv_1

END LIBRARY
