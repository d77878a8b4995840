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
        RECT 1.43 1.985 3.705 2.195 ;
        RECT 4.465 1.985 5.535 2.195 ;
        RECT 1.685 2.195 1.895 2.59 ;
        RECT 3.215 2.195 3.425 2.38 ;
        RECT 0.155 2.38 0.43 2.59 ;
        RECT 1.135 2.38 1.685 2.59 ;
        RECT 3.175 2.38 3.465 2.59 ;
        RECT 0.155 2.59 0.365 3.045 ;
        RECT 0.665 3.005 0.875 3.295 ;
        RECT 0.155 3.045 0.665 3.255 ;
        RECT 0.155 3.255 0.365 3.295 ;
    END
  END CLK
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.405 1.59 2.445 1.8 ;
        RECT 2.155 2.38 2.66 2.59 ;
    END
  END RN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.285 0.4 5.495 1.405 ;
        RECT 5.495 1.195 6.555 1.405 ;
        RECT 6.025 1.985 6.555 2.195 ;
        RECT 6.815 2.95 7.025 3.38 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.305 0.4 6.515 0.83 ;
        RECT 5.795 2.95 6.005 3.38 ;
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
      RECT 0.155 0.4 0.365 0.83 ;
      RECT 0.665 0.4 0.875 0.83 ;
      RECT 1.685 0.4 1.895 0.83 ;
      RECT 2.195 0.4 2.405 1.195 ;
      RECT 2.705 0.4 2.915 0.83 ;
      RECT 3.215 0.4 3.425 1.405 ;
      RECT 3.725 0.4 3.935 0.83 ;
      RECT 7.355 0.4 7.565 1.195 ;
      RECT 0.115 1.195 3.215 1.405 ;
      RECT 3.725 1.195 4.995 1.405 ;
      RECT 6.775 1.195 7.565 1.405 ;
      RECT 0.155 1.405 0.365 1.59 ;
      RECT 0.665 1.405 0.875 1.59 ;
      RECT 0.155 1.59 0.92 1.8 ;
      RECT 0.92 1.59 1.13 1.985 ;
      RECT 2.665 1.59 7.355 1.8 ;
      RECT 7.355 1.59 7.565 2.195 ;
      RECT 0.41 1.8 0.62 1.985 ;
      RECT 6.815 1.8 7.025 1.985 ;
      RECT 0.41 1.985 1.13 2.195 ;
      RECT 3.955 1.985 4.215 2.195 ;
      RECT 6.815 1.985 7.355 2.195 ;
      RECT 0.665 2.195 0.875 2.38 ;
      RECT 3.98 2.195 4.19 2.59 ;
      RECT 0.625 2.38 0.915 2.59 ;
      RECT 3.685 2.38 3.98 2.59 ;
      RECT 4.705 2.38 7.065 2.59 ;
      RECT 3.725 2.59 3.935 3.38 ;
      RECT 4.745 2.59 4.955 3.045 ;
      RECT 1.685 2.95 1.895 3.38 ;
      RECT 2.705 2.95 2.915 3.38 ;
      RECT 4.235 2.95 4.445 3.045 ;
      RECT 4.235 3.045 4.445 3.38 ;
      RECT 4.445 3.045 4.955 3.255 ;
    LAYER Metal2 ;
      RECT 0.115 0.53 0.405 0.73 ;
      RECT 0.625 0.53 1.935 0.73 ;
      RECT 2.665 0.53 2.955 0.73 ;
      RECT 3.685 0.53 3.975 0.73 ;
      RECT 4.24 0.53 5.49 0.73 ;
      RECT 5.8 0.53 6.555 0.73 ;
      RECT 0.16 0.73 0.36 1.445 ;
      RECT 2.71 0.73 2.91 3.05 ;
      RECT 3.73 0.73 3.93 2.63 ;
      RECT 4.24 0.73 4.44 3.05 ;
      RECT 5.29 0.73 5.49 2.235 ;
      RECT 5.8 0.73 6 3.05 ;
      RECT 4.75 1.155 4.95 2.63 ;
      RECT 6.31 1.155 6.51 3.05 ;
      RECT 6.82 1.155 7.02 2.63 ;
      RECT 0.67 1.55 0.87 2.63 ;
      RECT 2.2 1.55 2.4 2.63 ;
      RECT 1.18 2.34 1.38 3.25 ;
      RECT 3.22 2.34 3.42 3.05 ;
      RECT 0.115 3.05 1.18 3.25 ;
      RECT 1.645 3.05 2.955 3.25 ;
      RECT 3.22 3.05 4.44 3.25 ;
      RECT 5.755 3.05 6.045 3.25 ;
      RECT 6.31 3.05 7.065 3.25 ;
  END
END kp_tspc_div2r_x2

END LIBRARY
