VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO kp_cpg_w
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kp_cpg_w 0 0 ;
  SIZE 6.72 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.14 1.195 4.415 1.405 ;
        RECT 4.205 1.405 4.415 1.8 ;
    END
  END CLK
  PIN P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.715 0.4 4.925 1.195 ;
        RECT 5.735 0.4 5.945 1.405 ;
        RECT 4.715 1.195 5.735 1.405 ;
        RECT 5.225 1.405 5.435 2.38 ;
        RECT 4.715 2.38 5.735 2.59 ;
        RECT 5.735 2.38 5.945 3.38 ;
        RECT 4.715 2.59 4.925 3.38 ;
    END
  END P
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0.985 2.95 1.195 3.56 ;
        RECT 3.185 2.95 3.395 3.56 ;
        RECT 4.205 2.95 4.415 3.56 ;
        RECT 5.225 2.95 5.435 3.56 ;
        RECT 6.245 2.95 6.455 3.56 ;
        RECT 0 3.56 6.72 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
        RECT 0.985 0.22 1.195 0.83 ;
        RECT 3.185 0.22 3.395 0.83 ;
        RECT 5.225 0.22 5.435 0.83 ;
        RECT 6.245 0.22 6.455 0.83 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.155 0.4 0.365 3.38 ;
      RECT 1.815 0.4 2.025 1.195 ;
      RECT 2.325 0.4 2.535 1.59 ;
      RECT 4.205 0.4 4.415 0.83 ;
      RECT 3.695 0.525 4.205 0.735 ;
      RECT 3.695 0.735 3.905 3.38 ;
      RECT 0.365 1.195 1.42 1.405 ;
      RECT 1.79 1.195 2.05 1.405 ;
      RECT 3.185 1.195 3.46 1.405 ;
      RECT 3.185 1.405 3.395 1.985 ;
      RECT 0.985 1.59 1.195 1.985 ;
      RECT 1.195 1.59 2.56 1.8 ;
      RECT 0.76 1.985 1.195 2.195 ;
      RECT 1.79 1.985 3.46 2.195 ;
      RECT 3.905 1.985 4.99 2.195 ;
      RECT 1.815 2.195 2.025 3.38 ;
      RECT 2.3 2.38 2.56 2.59 ;
      RECT 2.325 2.59 2.535 3.38 ;
  END
END kp_cpg_w

END LIBRARY
