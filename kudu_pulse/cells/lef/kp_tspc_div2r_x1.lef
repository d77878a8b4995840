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
        RECT 2.455 1.195 3.245 1.405 ;
        RECT 3.245 1.195 3.455 1.59 ;
        RECT 3.245 1.59 3.735 1.8 ;
    END
  END CLK
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.715 1.59 2.18 1.8 ;
    END
  END RN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.175 0.4 1.385 1.59 ;
        RECT 1.135 1.59 1.425 1.8 ;
        RECT 0.155 1.985 0.43 2.195 ;
        RECT 0.155 2.195 0.365 2.59 ;
        RECT 0.365 2.38 1.425 2.59 ;
        RECT 1.175 2.59 1.385 3.38 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.665 0.4 0.875 1.985 ;
        RECT 0.625 1.985 0.915 2.195 ;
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
      RECT 5.315 0.4 5.525 1.405 ;
      RECT 2.48 0.485 2.69 0.525 ;
      RECT 2.48 0.525 3.245 0.735 ;
      RECT 2.48 0.735 2.69 0.775 ;
      RECT 3.985 1.195 5.315 1.405 ;
      RECT 4.265 1.405 4.475 1.59 ;
      RECT 2.44 1.59 2.73 1.8 ;
      RECT 4.225 1.59 4.515 1.8 ;
      RECT 2.48 1.8 2.69 2.38 ;
      RECT 1.175 1.985 2.48 2.195 ;
      RECT 2.965 1.985 4.005 2.195 ;
      RECT 4.52 1.985 4.73 2.59 ;
      RECT 4.73 1.985 5.295 2.195 ;
      RECT 2.48 2.38 4.52 2.59 ;
      RECT 2.735 2.59 2.945 3.38 ;
      RECT 2.225 2.95 2.435 3.045 ;
      RECT 3.755 2.95 3.965 3.38 ;
      RECT 4.265 2.95 4.475 3.38 ;
      RECT 2.225 3.045 2.735 3.255 ;
      RECT 2.225 3.255 2.435 3.38 ;
    LAYER Metal2 ;
      RECT 2.44 0.53 2.73 0.73 ;
      RECT 3.715 0.53 4.005 0.73 ;
      RECT 2.485 0.73 2.685 1.84 ;
      RECT 3.76 0.73 3.96 3.05 ;
      RECT 1.18 1.55 1.38 2.63 ;
      RECT 4.27 1.55 4.47 3.05 ;
      RECT 0.67 1.945 0.87 3.05 ;
      RECT 0.625 3.05 0.915 3.25 ;
      RECT 3.715 3.05 4.005 3.25 ;
      RECT 4.225 3.05 4.515 3.25 ;
  END
END kp_tspc_div2r_x1

END LIBRARY
