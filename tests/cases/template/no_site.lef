MACRO lone_cell
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
  SITE CoreSite ;
  PIN VDD
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.96 4 ;
    END
  END VDD
END lone_cell
