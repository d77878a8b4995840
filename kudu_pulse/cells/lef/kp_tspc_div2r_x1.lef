VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO kp_tspc_div2r_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kp_tspc_div2r_x1 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.985 1.985 4.475 2.195 ;
    END
  END CLK
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.715 1.195 2.205 1.405 ;
    END
  END RN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.175 0.4 1.385 0.83 ;
        RECT 0.6 1.59 0.915 1.8 ;
        RECT 0.665 1.8 0.875 2.195 ;
        RECT 0.875 1.985 1.385 2.195 ;
        RECT 1.175 2.195 1.385 3.38 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.665 0.4 0.875 1.195 ;
        RECT 0.155 1.195 0.875 1.405 ;
        RECT 0.155 1.405 0.365 2.38 ;
        RECT 0.155 2.38 0.915 2.59 ;
        RECT 0.665 2.95 0.875 3.38 ;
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
        RECT 1.715 2.95 1.925 3.56 ;
        RECT 3.245 2.95 3.455 3.56 ;
        RECT 5.315 2.95 5.525 3.56 ;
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
        RECT 0.155 0.22 0.365 0.83 ;
        RECT 1.715 0.22 1.925 0.83 ;
        RECT 4.775 0.22 4.985 0.83 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.245 0.4 3.455 0.83 ;
      RECT 3.755 0.4 3.965 0.83 ;
      RECT 5.315 0.4 5.525 0.83 ;
      RECT 2.48 0.525 3.245 0.735 ;
      RECT 2.48 0.735 2.69 1.59 ;
      RECT 2.965 1.195 3.75 1.405 ;
      RECT 3.985 1.195 5.025 1.405 ;
      RECT 4.775 1.405 4.985 3.045 ;
      RECT 1.405 1.59 3.5 1.8 ;
      RECT 3.5 1.59 3.71 2.59 ;
      RECT 5.25 1.59 5.525 1.8 ;
      RECT 2.225 1.8 2.435 3.045 ;
      RECT 5.315 1.8 5.525 2.38 ;
      RECT 2.965 1.985 3.225 2.195 ;
      RECT 2.99 2.195 3.2 2.38 ;
      RECT 2.95 2.38 3.24 2.59 ;
      RECT 3.71 2.38 4.515 2.59 ;
      RECT 5.275 2.38 5.565 2.59 ;
      RECT 2.735 2.95 2.945 3.38 ;
      RECT 3.755 2.95 3.965 3.38 ;
      RECT 4.265 2.95 4.475 3.045 ;
      RECT 2.225 3.045 2.735 3.255 ;
      RECT 4.265 3.045 4.475 3.38 ;
      RECT 4.475 3.045 4.985 3.255 ;
      RECT 2.225 3.255 2.435 3.38 ;
    LAYER Metal2 ;
      RECT 0.67 0.53 1.425 0.73 ;
      RECT 2.995 0.53 4.005 0.73 ;
      RECT 4.78 0.53 5.565 0.73 ;
      RECT 0.67 0.73 0.87 1.84 ;
      RECT 2.995 0.73 3.195 3.05 ;
      RECT 3.505 0.73 3.705 1.445 ;
      RECT 4.78 0.73 4.98 1.445 ;
      RECT 0.67 2.34 0.87 3.05 ;
      RECT 4.27 2.34 4.47 3.05 ;
      RECT 5.32 2.34 5.52 3.25 ;
      RECT 0.625 3.05 0.915 3.25 ;
      RECT 2.995 3.05 4.005 3.25 ;
      RECT 4.27 3.05 5.32 3.25 ;
  END
END kp_tspc_div2r_x1

END LIBRARY
