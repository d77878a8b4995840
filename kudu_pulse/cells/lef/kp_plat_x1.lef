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
        RECT 1.435 1.195 1.925 1.405 ;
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
        RECT 3.05 1.59 3.515 1.8 ;
    END
  END P
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 0.4 0.905 0.83 ;
        RECT 0.655 1.59 0.945 1.8 ;
        RECT 0.695 1.8 0.905 3.38 ;
        RECT 0.905 1.985 2.02 2.195 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.715 0.4 1.925 0.83 ;
        RECT 0.155 1.985 0.43 2.195 ;
        RECT 0.155 2.195 0.365 2.38 ;
        RECT 0.115 2.38 0.405 2.59 ;
        RECT 1.14 2.38 1.415 2.59 ;
        RECT 1.205 2.59 1.415 3.045 ;
        RECT 1.715 2.95 1.925 3.38 ;
        RECT 1.205 3.045 1.715 3.255 ;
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
      RECT 2.795 0.4 3.005 1.195 ;
      RECT 2.54 1.195 2.75 1.8 ;
      RECT 2.75 1.195 3.005 1.405 ;
      RECT 1.165 1.59 2.54 1.8 ;
    LAYER Metal2 ;
      RECT 0.655 0.53 0.945 0.73 ;
      RECT 1.165 0.53 1.455 0.73 ;
      RECT 1.675 0.53 1.965 0.73 ;
      RECT 0.7 0.73 0.9 1.84 ;
      RECT 1.21 0.73 1.41 1.84 ;
      RECT 1.72 0.73 1.92 3.05 ;
      RECT 0.16 2.34 0.36 3.05 ;
      RECT 0.16 3.05 1.92 3.25 ;
  END
END kp_plat_x1

END LIBRARY
