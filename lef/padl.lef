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

MACRO padl_bufinv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN padl_bufinv_4 0 0 ;
  SIZE 7.68 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.32 0.72 3.54 1.57 ;
        RECT 4.15 1.55 4.31 1.81 ;
        RECT 3.32 1.57 4.15 1.79 ;
        RECT 3.32 1.79 3.54 3.155 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.58 0.67 5.74 1.57 ;
        RECT 6.57 0.67 6.79 3.095 ;
        RECT 5.58 1.57 6.57 1.79 ;
        RECT 5.58 1.79 5.74 3.095 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.68 0.67 0.9 1.57 ;
        RECT 1.73 0.67 1.89 3.095 ;
        RECT 0.68 1.57 1.73 1.79 ;
        RECT 0.68 1.79 0.9 3.095 ;
    END
  END X_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.2 2.155 0.36 3.56 ;
        RECT 1.22 2.155 1.38 3.56 ;
        RECT 2.24 2.155 2.4 3.28 ;
        RECT 6.09 2.155 6.25 3.56 ;
        RECT 7.11 2.155 7.27 3.56 ;
        RECT 4.05 2.465 4.21 3.56 ;
        RECT 5.07 2.465 5.23 3.56 ;
        RECT 2.24 3.28 2.59 3.56 ;
        RECT 0 3.56 7.68 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 0.2 0.22 0.36 1.27 ;
        RECT 1.22 0.22 1.38 1.27 ;
        RECT 2.24 0.22 2.4 1.27 ;
        RECT 3.73 0.22 4.05 0.5 ;
        RECT 4.05 0.22 4.21 1.005 ;
        RECT 5.07 0.22 5.23 1.005 ;
        RECT 6.09 0.22 6.25 1.27 ;
        RECT 7.11 0.22 7.27 1.27 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.84 0.72 3 3.155 ;
      RECT 4.56 0.745 4.72 1.6 ;
      RECT 2.11 1.55 2.27 1.6 ;
      RECT 5.225 1.55 5.385 1.81 ;
      RECT 2.11 1.6 2.84 1.76 ;
      RECT 4.56 1.6 5.225 1.76 ;
      RECT 2.11 1.76 2.27 1.81 ;
      RECT 4.56 1.76 4.72 3.065 ;
  END
END padl_bufinv_4

MACRO padl_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN padl_xor2_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.405 1.82 2.565 2.08 ;
        RECT 2.07 1.84 2.405 2.06 ;
        RECT 2.565 1.84 2.57 2.06 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.075 1.32 2.235 1.58 ;
        RECT 2.07 1.34 2.075 1.56 ;
        RECT 2.235 1.34 2.57 1.56 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.19 0.44 3.45 0.655 ;
        RECT 1.195 0.655 1.405 1.125 ;
        RECT 3.235 0.655 3.445 1.11 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.195 2.32 1.405 3.1 ;
        RECT 3.235 2.32 3.445 3.1 ;
        RECT 1.19 3.1 3.45 3.34 ;
    END
  END B_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.17 0.67 0.39 3.095 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.25 0.67 4.47 3.095 ;
    END
  END X_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.71 2.155 0.87 3.56 ;
        RECT 3.77 2.155 3.93 3.56 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.71 0.22 0.87 1.27 ;
        RECT 3.77 0.22 3.93 1.27 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.16 0.835 2.48 1.125 ;
      RECT 1.73 0.85 1.89 2.92 ;
      RECT 2.75 0.85 2.91 1.6 ;
      RECT 0.58 1.55 0.74 1.6 ;
      RECT 3.9 1.55 4.06 1.81 ;
      RECT 0.58 1.6 1.73 1.76 ;
      RECT 2.75 1.6 3.9 1.76 ;
      RECT 0.58 1.76 0.74 1.81 ;
      RECT 2.75 1.76 2.91 2.92 ;
      RECT 2.24 2.32 2.4 2.475 ;
      RECT 2.215 2.475 2.425 2.765 ;
      RECT 2.24 2.765 2.4 2.92 ;
    LAYER Metal2 ;
      RECT 1.2 0.835 1.4 2.52 ;
      RECT 2.22 0.835 2.42 0.88 ;
      RECT 2.175 0.88 3.44 1.08 ;
      RECT 2.22 1.08 2.42 1.125 ;
      RECT 3.24 1.08 3.44 2.765 ;
      RECT 2.22 2.475 2.42 2.765 ;
      RECT 1.2 2.52 2.22 2.72 ;
      RECT 2.42 2.52 2.465 2.72 ;
  END
END padl_xor2_1

END LIBRARY
