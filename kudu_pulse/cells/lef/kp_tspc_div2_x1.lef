VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO kp_tspc_div2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kp_tspc_div2_x1 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.45 1.195 2.915 1.405 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.175 0.4 1.385 0.83 ;
        RECT 1.135 1.59 1.425 1.8 ;
        RECT 1.175 1.8 1.385 3.38 ;
        RECT 0.385 1.985 1.175 2.195 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.155 0.4 0.365 1.59 ;
        RECT 0.115 1.59 0.405 1.8 ;
        RECT 0.115 2.38 0.405 2.59 ;
        RECT 0.155 2.59 0.365 3.38 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0.665 2.95 0.875 3.56 ;
        RECT 2.195 2.95 2.405 3.56 ;
        RECT 4.775 2.95 4.985 3.56 ;
        RECT 0 3.56 5.28 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.665 0.22 0.875 0.83 ;
        RECT 2.705 0.22 2.915 0.83 ;
        RECT 4.235 0.22 4.445 0.83 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.685 0.4 1.895 1.59 ;
      RECT 3.215 0.4 3.425 0.83 ;
      RECT 4.775 0.4 4.985 1.405 ;
      RECT 1.11 1.195 1.685 1.405 ;
      RECT 3.445 1.195 4.775 1.405 ;
      RECT 4.235 1.405 4.445 1.59 ;
      RECT 1.645 1.59 1.935 1.8 ;
      RECT 3.175 1.59 3.465 1.8 ;
      RECT 4.195 1.59 4.485 1.8 ;
      RECT 3.215 1.8 3.425 2.195 ;
      RECT 1.915 1.985 3.215 2.195 ;
      RECT 3.725 1.985 3.935 2.38 ;
      RECT 3.935 1.985 4.755 2.195 ;
      RECT 2.705 2.195 2.915 3.38 ;
      RECT 3.215 2.38 3.425 3.295 ;
      RECT 3.425 2.38 3.935 2.59 ;
      RECT 4.195 2.38 4.485 2.59 ;
      RECT 4.235 2.59 4.445 3.255 ;
      RECT 1.685 2.95 1.895 3.38 ;
      RECT 3.725 2.95 3.935 3.045 ;
      RECT 3.725 3.045 3.935 3.38 ;
      RECT 3.935 3.045 4.235 3.255 ;
    LAYER Metal2 ;
      RECT 1.135 0.53 1.425 0.73 ;
      RECT 3.175 0.53 3.465 0.73 ;
      RECT 1.18 0.73 1.38 1.84 ;
      RECT 3.22 0.73 3.42 1.84 ;
      RECT 0.16 1.55 0.36 2.63 ;
      RECT 1.69 1.55 1.89 3.05 ;
      RECT 4.24 1.55 4.44 2.63 ;
      RECT 1.645 3.05 3.465 3.25 ;
  END
END kp_tspc_div2_x1

END LIBRARY
