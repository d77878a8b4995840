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
        RECT 2.64 1.195 2.915 1.405 ;
        RECT 2.705 1.405 2.915 1.985 ;
        RECT 2.64 1.985 2.915 2.195 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.175 0.4 1.385 0.83 ;
        RECT 0.6 1.59 1.425 1.8 ;
        RECT 1.175 1.8 1.385 3.38 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.155 0.4 0.365 3.38 ;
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
      RECT 1.685 0.4 1.895 3.38 ;
      RECT 3.215 0.4 3.425 1.195 ;
      RECT 4.775 0.4 4.985 1.8 ;
      RECT 1.11 1.195 1.685 1.405 ;
      RECT 3.175 1.195 3.465 1.405 ;
      RECT 2.13 1.59 2.405 1.8 ;
      RECT 3.445 1.59 4.775 1.8 ;
      RECT 2.195 1.8 2.405 2.38 ;
      RECT 3.725 1.8 3.935 3.38 ;
      RECT 3.175 1.985 3.465 2.195 ;
      RECT 4.495 1.985 4.755 2.195 ;
      RECT 3.215 2.195 3.425 2.59 ;
      RECT 4.52 2.195 4.73 2.59 ;
      RECT 2.195 2.38 3.215 2.59 ;
      RECT 4.235 2.38 4.52 2.59 ;
      RECT 2.705 2.59 2.915 3.38 ;
      RECT 4.235 2.59 4.445 3.295 ;
    LAYER Metal2 ;
      RECT 1.135 0.53 1.425 0.73 ;
      RECT 1.18 0.73 1.38 1.84 ;
      RECT 3.22 1.155 3.42 2.235 ;
      RECT 1.645 3.05 4.485 3.25 ;
  END
END kp_tspc_div2_x1

END LIBRARY
