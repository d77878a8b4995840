VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO kp_tspc_div2_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kp_tspc_div2_x2 0 0 ;
  SIZE 6.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.175 1.195 1.665 1.405 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.755 0.4 3.965 1.195 ;
        RECT 3.715 1.195 4.005 1.405 ;
        RECT 3.715 1.985 5.285 2.195 ;
        RECT 5.285 1.985 5.495 2.38 ;
        RECT 3.755 2.195 3.965 3.38 ;
        RECT 5.285 2.38 5.825 2.59 ;
        RECT 5.825 2.38 6.035 3.38 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.775 0.4 4.985 1.195 ;
        RECT 4.735 1.195 5.025 1.405 ;
        RECT 4.735 2.38 5.025 2.59 ;
        RECT 4.775 2.59 4.985 3.38 ;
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
        RECT 1.175 2.95 1.385 3.56 ;
        RECT 2.195 2.95 2.405 3.56 ;
        RECT 4.265 2.95 4.475 3.56 ;
        RECT 5.285 2.95 5.495 3.56 ;
        RECT 0 3.56 6.24 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
        RECT 1.685 0.22 1.895 0.83 ;
        RECT 3.215 0.22 3.425 0.83 ;
        RECT 4.265 0.22 4.475 0.83 ;
        RECT 5.285 0.22 5.495 0.83 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.155 0.4 0.365 0.83 ;
      RECT 0.665 0.4 0.875 1.59 ;
      RECT 1.175 0.4 1.385 0.83 ;
      RECT 2.195 0.4 2.405 0.83 ;
      RECT 5.825 0.4 6.035 0.83 ;
      RECT 2.425 1.195 3.465 1.405 ;
      RECT 0.41 1.59 5.59 1.8 ;
      RECT 0.41 1.8 0.62 2.38 ;
      RECT 2.195 1.8 2.405 1.985 ;
      RECT 0.895 1.985 1.935 2.195 ;
      RECT 2.195 1.985 2.47 2.195 ;
      RECT 3.175 1.985 3.465 2.195 ;
      RECT 1.685 2.195 1.895 3.38 ;
      RECT 3.215 2.195 3.425 3.38 ;
      RECT 0.41 2.38 0.875 2.59 ;
      RECT 0.665 2.59 0.875 3.38 ;
    LAYER Metal2 ;
      RECT 0.115 0.53 1.425 0.73 ;
      RECT 1.69 0.53 2.445 0.73 ;
      RECT 3.22 0.53 3.42 2.235 ;
      RECT 3.42 0.53 6.075 0.73 ;
      RECT 1.69 0.73 1.89 2.235 ;
      RECT 3.76 1.155 3.96 2.235 ;
      RECT 4.78 1.155 4.98 2.63 ;
  END
END kp_tspc_div2_x2

END LIBRARY
