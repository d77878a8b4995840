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
        RECT 0.155 1.59 0.62 1.8 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.465 1.195 5.235 1.405 ;
    END
  END DB
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.915 1.195 3.705 1.405 ;
    END
  END P
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.235 0.4 4.445 0.83 ;
        RECT 5.255 0.4 5.465 0.83 ;
        RECT 4.68 1.985 5.465 2.195 ;
        RECT 5.255 2.195 5.465 3.295 ;
        RECT 5.19 2.38 5.255 2.59 ;
        RECT 4.235 2.95 4.445 3.045 ;
        RECT 4.235 3.045 5.255 3.255 ;
        RECT 4.235 3.255 4.445 3.38 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.155 0.4 0.365 0.83 ;
        RECT 1.175 0.4 1.385 0.83 ;
        RECT 3.955 1.195 4.215 1.405 ;
        RECT 3.98 1.405 4.19 2.195 ;
        RECT 1.645 1.985 3.98 2.195 ;
        RECT 1.685 2.195 1.895 2.59 ;
        RECT 1.175 2.38 1.685 2.59 ;
        RECT 1.175 2.59 1.385 3.38 ;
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
      RECT 0.665 0.4 0.875 1.195 ;
      RECT 2.195 0.4 2.405 0.83 ;
      RECT 3.215 0.4 3.425 0.83 ;
      RECT 4.745 0.4 4.955 0.83 ;
      RECT 0.115 1.195 1.385 1.405 ;
      RECT 1.175 1.405 1.385 1.985 ;
      RECT 1.385 1.59 3.72 1.8 ;
      RECT 0.625 1.985 1.425 2.195 ;
      RECT 3.215 2.38 3.425 3.295 ;
      RECT 3.425 2.38 4.995 2.59 ;
    LAYER Metal2 ;
      RECT 0.115 0.53 1.69 0.73 ;
      RECT 1.69 0.53 1.89 2.235 ;
      RECT 2.155 0.53 3.475 0.73 ;
      RECT 3.475 0.53 3.675 1.84 ;
      RECT 3.985 0.53 4.485 0.73 ;
      RECT 4.705 0.53 4.995 0.73 ;
      RECT 5.215 0.53 5.505 0.73 ;
      RECT 3.985 0.73 4.185 3.05 ;
      RECT 4.75 0.73 4.95 2.63 ;
      RECT 5.26 0.73 5.46 3.05 ;
      RECT 0.16 1.155 0.36 3.05 ;
      RECT 0.67 1.945 0.87 3.05 ;
      RECT 1.18 1.945 1.38 3.25 ;
      RECT 0.16 3.05 0.87 3.25 ;
      RECT 1.38 3.05 3.465 3.25 ;
      RECT 3.985 3.05 5.505 3.25 ;
  END
END kp_plat_x2

END LIBRARY
