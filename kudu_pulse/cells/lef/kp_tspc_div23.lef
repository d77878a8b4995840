VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO kp_tspc_div23
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kp_tspc_div23 0 0 ;
  SIZE 11.04 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.925 1.195 3.245 1.405 ;
        RECT 3.245 1.195 3.455 1.59 ;
        RECT 6.78 1.195 7.055 1.405 ;
        RECT 6.845 1.405 7.055 1.8 ;
        RECT 3.245 1.59 6.845 1.8 ;
        RECT 6.08 1.8 6.29 1.985 ;
        RECT 6.055 1.985 6.315 2.195 ;
    END
  END CLK
  PIN MC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.625 1.195 9.885 1.405 ;
        RECT 9.65 1.405 9.86 1.8 ;
        RECT 9.86 1.59 10.145 1.8 ;
        RECT 9.935 1.8 10.145 2.38 ;
        RECT 9.395 2.38 10.145 2.59 ;
    END
  END MC
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.445 0.4 10.655 3.38 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0.155 2.95 0.365 3.56 ;
        RECT 2.735 2.95 2.945 3.56 ;
        RECT 4.295 2.95 4.505 3.56 ;
        RECT 5.315 2.95 5.525 3.56 ;
        RECT 7.355 2.95 7.565 3.56 ;
        RECT 8.885 2.95 9.095 3.56 ;
        RECT 9.935 2.95 10.145 3.56 ;
        RECT 0 3.56 11.04 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.04 0.22 ;
        RECT 0.695 0.22 0.905 0.83 ;
        RECT 2.225 0.22 2.435 0.83 ;
        RECT 4.295 0.22 4.505 0.83 ;
        RECT 6.845 0.22 7.055 0.83 ;
        RECT 8.375 0.22 8.585 0.83 ;
        RECT 9.935 0.22 10.145 0.83 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.155 0.4 0.365 1.195 ;
      RECT 1.715 0.4 1.925 0.83 ;
      RECT 3.245 0.4 3.455 0.83 ;
      RECT 3.755 0.4 3.965 0.83 ;
      RECT 5.315 0.4 5.525 1.195 ;
      RECT 5.825 0.4 6.035 0.83 ;
      RECT 7.355 0.4 7.565 0.83 ;
      RECT 7.865 0.4 8.075 1.195 ;
      RECT 8.885 0.4 9.095 1.405 ;
      RECT 9.395 0.4 9.605 0.83 ;
      RECT 0.155 1.195 0.41 1.405 ;
      RECT 0.41 1.195 0.62 1.8 ;
      RECT 3.985 1.195 5.805 1.405 ;
      RECT 6.055 1.195 6.585 1.405 ;
      RECT 7.865 1.195 8.885 1.405 ;
      RECT 0.62 1.59 1.695 1.8 ;
      RECT 2.185 1.59 3.01 1.8 ;
      RECT 7.355 1.59 7.565 2.195 ;
      RECT 7.565 1.59 8.865 1.8 ;
      RECT 0.385 1.985 2.735 2.195 ;
      RECT 2.735 1.985 2.945 2.59 ;
      RECT 3.205 1.985 4.55 2.195 ;
      RECT 4.55 1.985 4.76 2.38 ;
      RECT 5.035 1.985 5.82 2.195 ;
      RECT 6.845 1.985 7.055 2.59 ;
      RECT 7.055 1.985 7.355 2.195 ;
      RECT 8.095 1.985 9.645 2.195 ;
      RECT 1.165 2.38 1.455 2.59 ;
      RECT 2.185 2.38 2.475 2.59 ;
      RECT 2.945 2.38 4.005 2.59 ;
      RECT 4.55 2.38 6.845 2.59 ;
      RECT 1.205 2.59 1.415 3.38 ;
      RECT 2.225 2.59 2.435 3.38 ;
      RECT 3.755 2.59 3.965 3.38 ;
      RECT 3.245 2.95 3.455 3.38 ;
      RECT 4.805 2.95 5.015 3.38 ;
      RECT 5.825 2.95 6.035 3.38 ;
      RECT 6.335 2.95 6.545 3.38 ;
      RECT 6.845 2.95 7.055 3.38 ;
      RECT 7.865 2.95 8.075 3.38 ;
      RECT 9.395 2.95 9.605 3.38 ;
    LAYER Metal2 ;
      RECT 1.675 0.53 2.43 0.73 ;
      RECT 3.205 0.53 3.495 0.73 ;
      RECT 3.715 0.53 4.005 0.73 ;
      RECT 5.575 0.53 6.075 0.73 ;
      RECT 6.34 0.53 7.605 0.73 ;
      RECT 9.355 0.53 9.645 0.73 ;
      RECT 2.23 0.73 2.43 2.63 ;
      RECT 3.25 0.73 3.45 3.05 ;
      RECT 3.76 0.73 3.96 2.63 ;
      RECT 5.575 0.73 5.775 3.05 ;
      RECT 6.34 0.73 6.54 3.05 ;
      RECT 9.4 0.73 9.6 3.05 ;
      RECT 4.81 1.155 5.01 3.05 ;
      RECT 1.21 1.55 1.41 2.63 ;
      RECT 3.205 3.05 3.495 3.25 ;
      RECT 4.765 3.05 5.055 3.25 ;
      RECT 5.575 3.05 6.075 3.25 ;
      RECT 6.295 3.05 6.585 3.25 ;
      RECT 6.805 3.05 8.115 3.25 ;
      RECT 9.355 3.05 9.645 3.25 ;
  END
END kp_tspc_div23

END LIBRARY
