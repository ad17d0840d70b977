MACRO padl_test_inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN padl_test_inv 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.31 1.52 0.625 1.85 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 0.61 1.085 3.175 ;
        RECT 1.085 1.52 1.3 1.85 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.33 2.235 0.59 3.56 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.33 0.22 0.59 1.21 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.2 0.3 1.35 0.9 ;
      RECT 1.2 2.4 1.35 3 ;
    LAYER Metal2 ;
      RECT 0.2 0.5 0.4 0.9 ;
      RECT 0.3 2.5 1.2 2.7 ;
  END
END padl_test_inv
