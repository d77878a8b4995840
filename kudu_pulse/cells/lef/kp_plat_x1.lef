VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO kp_plat_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kp_plat_x1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.205 1.59 1.695 1.8 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 1.195 1.185 1.405 ;
    END
  END DB
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.05 1.195 3.515 1.405 ;
    END
  END P
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 0.4 0.905 0.83 ;
        RECT 0.37 1.985 2.235 2.195 ;
        RECT 0.695 2.95 0.905 3.38 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.715 0.4 1.925 1.195 ;
        RECT 1.715 1.195 2.21 1.405 ;
        RECT 2 1.405 2.21 1.8 ;
        RECT 2.21 1.59 2.75 1.8 ;
        RECT 2.54 1.8 2.75 2.59 ;
        RECT 0.6 2.38 2.54 2.59 ;
        RECT 1.715 2.59 1.925 3.38 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0.155 2.95 0.365 3.56 ;
        RECT 2.285 2.95 2.495 3.56 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.155 0.22 0.365 0.83 ;
        RECT 2.285 0.22 2.495 0.83 ;
        RECT 3.305 0.22 3.515 0.83 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.205 0.4 1.415 0.83 ;
      RECT 2.795 0.4 3.005 0.83 ;
    LAYER Metal2 ;
      RECT 0.415 0.53 0.945 0.73 ;
      RECT 1.165 0.53 3.045 0.73 ;
      RECT 0.415 0.73 0.615 3.05 ;
      RECT 0.415 3.05 0.945 3.25 ;
  END
END kp_plat_x1

END LIBRARY
