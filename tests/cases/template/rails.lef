VERSION 5.7 ;

SITE  CoreSite
    CLASS       CORE ;
    SYMMETRY    Y ;
    SIZE        0.48 BY 3.78 ;
END  CoreSite

MACRO rails_low_first
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
  SITE CoreSite ;
  PIN VDD
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.96 3.9 ;
        RECT 0 3.6 0.96 4 ;
        RECT 0.3 2.2 0.56 4 ;
    END
  END VDD
  PIN VSS
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.1 ;
        RECT 0 -0.1 0.96 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.6 1 0.8 2 ;
  END
END rails_low_first

MACRO rails_high_first
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
  SITE CoreSite ;
  PIN VDD
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.3 2.2 0.56 4 ;
        RECT 0 3.6 0.96 4 ;
        RECT 0 3.56 0.96 3.9 ;
    END
  END VDD
  PIN VSS
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.1 0.96 0.22 ;
        RECT 0 -0.22 0.96 0.1 ;
    END
  END VSS
END rails_high_first

END LIBRARY
