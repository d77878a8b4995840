VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO kp_tspc_div2r_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kp_tspc_div2r_x2 0 0 ;
  SIZE 8.16 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.155 1.59 0.43 1.8 ;
        RECT 1.685 1.59 1.895 2.195 ;
        RECT 1.895 1.59 3.705 1.8 ;
        RECT 0.155 1.8 0.365 1.985 ;
        RECT 0.155 1.985 1.685 2.195 ;
    END
  END CLK
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.665 1.59 1.155 1.8 ;
    END
  END RN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.285 0.4 5.495 1.405 ;
        RECT 5.495 1.195 7.355 1.405 ;
        RECT 7.355 1.195 7.565 2.59 ;
        RECT 6.815 2.38 7.355 2.59 ;
        RECT 6.815 2.59 7.025 3.38 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.305 0.4 6.515 0.83 ;
        RECT 6.265 1.985 6.555 2.195 ;
        RECT 6.305 2.195 6.515 2.59 ;
        RECT 5.795 2.38 6.005 3.38 ;
        RECT 6.005 2.38 6.305 2.59 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 1.175 2.95 1.385 3.56 ;
        RECT 2.195 2.95 2.405 3.56 ;
        RECT 3.215 2.95 3.425 3.56 ;
        RECT 5.285 2.95 5.495 3.56 ;
        RECT 6.305 2.95 6.515 3.56 ;
        RECT 7.355 2.95 7.565 3.56 ;
        RECT 0 3.56 8.16 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
        RECT 1.175 0.22 1.385 0.83 ;
        RECT 4.745 0.22 4.955 0.83 ;
        RECT 5.795 0.22 6.005 0.83 ;
        RECT 6.815 0.22 7.025 0.83 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.155 0.4 0.365 1.195 ;
      RECT 0.665 0.4 0.875 0.83 ;
      RECT 1.685 0.4 1.895 0.83 ;
      RECT 2.195 0.4 2.405 1.195 ;
      RECT 2.705 0.4 2.915 0.83 ;
      RECT 3.215 0.4 3.425 1.405 ;
      RECT 3.725 0.4 3.935 1.195 ;
      RECT 7.355 0.4 7.565 0.83 ;
      RECT 4.235 0.485 4.445 1.405 ;
      RECT 0.155 1.195 3.215 1.405 ;
      RECT 3.685 1.195 3.975 1.405 ;
      RECT 4.445 1.195 4.745 1.405 ;
      RECT 4.745 1.195 4.955 1.8 ;
      RECT 3.955 1.59 4.215 1.8 ;
      RECT 4.955 1.59 7.12 1.8 ;
      RECT 3.98 1.8 4.19 2.195 ;
      RECT 2.935 1.985 3.68 2.195 ;
      RECT 4.19 1.985 4.445 2.195 ;
      RECT 3.47 2.195 3.68 2.59 ;
      RECT 4.235 2.195 4.445 3.045 ;
      RECT 1.685 2.38 2.955 2.59 ;
      RECT 3.68 2.38 3.975 2.59 ;
      RECT 1.685 2.59 1.895 3.38 ;
      RECT 2.705 2.59 2.915 3.38 ;
      RECT 3.725 2.59 3.935 3.38 ;
      RECT 4.745 3.005 4.955 3.295 ;
      RECT 4.235 3.045 4.745 3.255 ;
      RECT 4.235 3.255 4.445 3.38 ;
    LAYER Metal2 ;
      RECT 0.625 0.53 1.935 0.73 ;
      RECT 2.665 0.53 4.485 0.73 ;
      RECT 6.265 0.53 6.555 0.73 ;
      RECT 7.315 0.53 7.605 0.73 ;
      RECT 2.71 0.73 2.91 2.63 ;
      RECT 6.31 0.73 6.51 2.235 ;
      RECT 7.36 0.73 7.56 3.25 ;
      RECT 3.73 1.155 3.93 2.63 ;
      RECT 4.705 3.05 7.36 3.25 ;
  END
END kp_tspc_div2r_x2

END LIBRARY
