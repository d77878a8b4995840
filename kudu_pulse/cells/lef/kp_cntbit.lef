VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO kp_cntbit
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kp_cntbit 0 0 ;
  SIZE 9.12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.605 1.59 6.645 1.8 ;
        RECT 7.645 1.59 7.905 1.8 ;
        RECT 7.67 1.8 7.88 2.59 ;
        RECT 6.355 2.38 7.67 2.59 ;
    END
  END CLK
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 1.985 2.795 2.195 ;
        RECT 2.795 1.985 3.005 2.38 ;
        RECT 4.58 1.985 4.79 2.59 ;
        RECT 4.79 1.985 5.325 2.195 ;
        RECT 2.795 2.38 4.58 2.59 ;
    END
  END CI
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.665 0.4 0.875 0.83 ;
        RECT 0.625 1.59 0.915 1.8 ;
        RECT 0.665 1.8 0.875 3.045 ;
        RECT 0.155 2.95 0.365 3.045 ;
        RECT 0.155 3.045 0.365 3.38 ;
        RECT 0.365 3.045 0.875 3.255 ;
    END
  END CO
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.745 0.4 1.955 0.83 ;
        RECT 3.265 1.985 4.305 2.195 ;
        RECT 1.745 2.95 1.955 3.38 ;
    END
  END Q
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.18 1.195 8.645 1.405 ;
    END
  END RN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 1.205 2.95 1.415 3.56 ;
        RECT 2.795 2.95 3.005 3.56 ;
        RECT 4.835 2.95 5.045 3.56 ;
        RECT 6.905 2.95 7.115 3.56 ;
        RECT 8.435 2.95 8.645 3.56 ;
        RECT 0 3.56 9.12 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.12 0.22 ;
        RECT 0.155 0.22 0.365 0.83 ;
        RECT 1.205 0.22 1.415 0.83 ;
        RECT 2.795 0.22 3.005 0.83 ;
        RECT 5.375 0.22 5.585 0.83 ;
        RECT 8.435 0.22 8.645 0.83 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.255 0.4 2.465 0.83 ;
      RECT 3.305 0.4 3.515 0.525 ;
      RECT 3.815 0.4 4.025 0.83 ;
      RECT 4.325 0.4 4.535 0.735 ;
      RECT 6.395 0.4 6.605 1.195 ;
      RECT 6.905 0.4 7.115 0.83 ;
      RECT 3.305 0.525 3.815 0.735 ;
      RECT 4.535 0.525 5.045 0.735 ;
      RECT 3.305 0.735 3.515 0.83 ;
      RECT 4.325 0.735 4.535 0.83 ;
      RECT 4.835 0.735 5.045 1.195 ;
      RECT 0.385 1.195 3.56 1.405 ;
      RECT 3.56 1.195 3.77 1.59 ;
      RECT 4.835 1.195 5.09 1.405 ;
      RECT 5.09 1.195 5.3 1.59 ;
      RECT 6.395 1.195 7.18 1.405 ;
      RECT 6.905 1.405 7.115 1.985 ;
      RECT 1.11 1.59 3.07 1.8 ;
      RECT 3.535 1.59 4.83 1.8 ;
      RECT 5.05 1.59 5.34 1.8 ;
      RECT 1.745 1.8 1.955 2.38 ;
      RECT 5.885 1.985 6.375 2.195 ;
      RECT 6.865 1.985 7.395 2.195 ;
      RECT 5.885 2.195 6.095 3.38 ;
      RECT 1.745 2.38 2.255 2.59 ;
      RECT 2.255 2.38 2.465 3.38 ;
      RECT 5.05 2.38 5.885 2.59 ;
      RECT 3.815 2.95 4.025 3.045 ;
      RECT 5.375 2.95 5.585 3.38 ;
      RECT 6.395 2.95 6.605 3.38 ;
      RECT 7.415 2.95 7.625 3.045 ;
      RECT 7.925 2.95 8.135 3.38 ;
      RECT 4.325 3.005 4.535 3.295 ;
      RECT 3.815 3.045 4.325 3.255 ;
      RECT 7.415 3.045 7.925 3.255 ;
      RECT 3.815 3.255 4.025 3.38 ;
      RECT 7.415 3.255 7.625 3.38 ;
    LAYER Metal2 ;
      RECT 0.625 0.53 0.915 0.73 ;
      RECT 1.705 0.53 1.995 0.73 ;
      RECT 2.215 0.53 2.505 0.73 ;
      RECT 4.585 0.53 7.42 0.73 ;
      RECT 7.42 0.53 7.62 3.05 ;
      RECT 0.67 0.73 0.87 1.84 ;
      RECT 1.75 0.73 1.95 3.05 ;
      RECT 2.26 0.73 2.46 1.84 ;
      RECT 4.585 0.73 4.785 1.84 ;
      RECT 5.095 1.55 5.295 2.63 ;
      RECT 6.4 1.55 6.6 2.63 ;
      RECT 3.31 1.945 3.51 3.25 ;
      RECT 6.91 1.945 7.11 3.05 ;
      RECT 1.705 3.05 3.31 3.25 ;
      RECT 4.285 3.05 5.625 3.25 ;
      RECT 6.355 3.05 7.11 3.25 ;
      RECT 7.375 3.05 7.665 3.25 ;
  END
END kp_cntbit

END LIBRARY
