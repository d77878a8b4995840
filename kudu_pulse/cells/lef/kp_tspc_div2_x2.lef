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
        RECT 1.43 1.985 1.895 2.195 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.755 0.4 3.965 1.195 ;
        RECT 3.715 1.195 4.005 1.405 ;
        RECT 3.715 1.985 5.825 2.195 ;
        RECT 5.825 1.985 6.035 3.38 ;
        RECT 3.755 2.95 3.965 3.38 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.775 0.4 4.985 1.195 ;
        RECT 4.225 1.195 4.985 1.405 ;
        RECT 4.775 2.95 4.985 3.38 ;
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
      RECT 0.155 0.4 0.365 1.195 ;
      RECT 0.665 0.4 0.875 0.83 ;
      RECT 1.175 0.4 1.385 1.405 ;
      RECT 2.195 0.4 2.405 0.83 ;
      RECT 5.825 0.4 6.035 0.83 ;
      RECT 0.155 1.195 1.175 1.405 ;
      RECT 1.645 1.195 1.935 1.405 ;
      RECT 2.425 1.195 2.685 1.405 ;
      RECT 3.175 1.195 3.465 1.405 ;
      RECT 1.685 1.405 1.895 1.8 ;
      RECT 2.45 1.405 2.66 1.8 ;
      RECT 3.215 1.405 3.425 1.8 ;
      RECT 0.895 1.59 1.685 1.8 ;
      RECT 2.66 1.59 2.915 1.8 ;
      RECT 3.425 1.59 5.265 1.8 ;
      RECT 0.92 1.8 1.13 2.38 ;
      RECT 2.705 1.8 2.915 2.59 ;
      RECT 2.195 1.985 2.47 2.195 ;
      RECT 2.195 2.195 2.405 2.38 ;
      RECT 0.92 2.38 1.895 2.59 ;
      RECT 2.155 2.38 2.445 2.59 ;
      RECT 2.915 2.38 5.025 2.59 ;
      RECT 1.685 2.59 1.895 3.38 ;
      RECT 3.215 2.59 3.425 3.38 ;
      RECT 0.665 2.95 0.875 3.38 ;
    LAYER Metal2 ;
      RECT 0.625 0.53 0.915 0.73 ;
      RECT 1.69 0.53 2.445 0.73 ;
      RECT 2.71 0.53 3.42 0.73 ;
      RECT 4.78 0.53 6.075 0.73 ;
      RECT 0.67 0.73 0.87 3.05 ;
      RECT 1.69 0.73 1.89 1.445 ;
      RECT 2.71 0.73 2.91 3.05 ;
      RECT 3.22 0.73 3.42 1.445 ;
      RECT 4.78 0.73 4.98 2.63 ;
      RECT 3.76 1.155 3.96 3.05 ;
      RECT 4.27 1.155 4.47 3.05 ;
      RECT 2.2 2.34 2.4 3.05 ;
      RECT 0.625 3.05 2.91 3.25 ;
      RECT 3.715 3.05 4.005 3.25 ;
      RECT 4.27 3.05 5.025 3.25 ;
  END
END kp_tspc_div2_x2

END LIBRARY
