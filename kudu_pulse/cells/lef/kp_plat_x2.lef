VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO kp_plat_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kp_plat_x2 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.155 2.38 0.62 2.59 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.68 1.985 5.21 2.195 ;
    END
  END DB
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.685 1.59 2.175 1.8 ;
    END
  END P
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.235 0.4 4.445 1.195 ;
        RECT 5.255 0.4 5.465 1.405 ;
        RECT 4.235 1.195 5.255 1.405 ;
        RECT 4.235 1.405 4.445 3.38 ;
        RECT 2.13 2.38 4.235 2.59 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.155 0.4 0.365 1.59 ;
        RECT 1.175 0.4 1.385 3.38 ;
        RECT 0.155 1.59 1.175 1.8 ;
        RECT 1.385 1.985 4 2.195 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 1.685 2.95 1.895 3.56 ;
        RECT 3.725 2.95 3.935 3.56 ;
        RECT 0 3.56 5.76 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 1.685 0.22 1.895 0.83 ;
        RECT 2.705 0.22 2.915 0.83 ;
        RECT 3.725 0.22 3.935 0.83 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.665 0.4 0.875 0.83 ;
      RECT 2.195 0.4 2.405 1.195 ;
      RECT 3.215 0.4 3.425 1.405 ;
      RECT 4.745 0.4 4.955 0.83 ;
      RECT 2.195 1.195 3.215 1.405 ;
    LAYER Metal2 ;
      RECT 0.625 0.53 4.995 0.73 ;
  END
END kp_plat_x2

END LIBRARY
