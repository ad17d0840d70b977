SITE  CoreSite
    CLASS       CORE ;
    SIZE        0.48 BY 3.78 ;
END  CoreSite

MACRO short_rect
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
  SITE CoreSite ;
  PIN VDD
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.96 ;
    END
  END VDD
END short_rect
