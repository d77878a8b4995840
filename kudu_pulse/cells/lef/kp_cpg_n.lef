VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO kp_cpg_n
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kp_cpg_n 0 0 ;
  SIZE 6.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.69 1.195 3.965 1.405 ;
        RECT 3.755 1.405 3.965 1.8 ;
    END
  END CLK
  PIN P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.265 0.4 4.475 1.195 ;
        RECT 5.285 0.4 5.495 1.405 ;
        RECT 4.265 1.195 5.285 1.405 ;
        RECT 4.775 1.405 4.985 2.38 ;
        RECT 4.265 2.38 5.285 2.59 ;
        RECT 5.285 2.38 5.495 3.38 ;
        RECT 4.265 2.59 4.475 3.38 ;
    END
  END P
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0.835 2.95 1.045 3.56 ;
        RECT 2.735 2.95 2.945 3.56 ;
        RECT 3.755 2.95 3.965 3.56 ;
        RECT 4.775 2.95 4.985 3.56 ;
        RECT 5.795 2.95 6.005 3.56 ;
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
        RECT 0.835 0.22 1.045 0.83 ;
        RECT 2.735 0.22 2.945 0.83 ;
        RECT 4.775 0.22 4.985 0.83 ;
        RECT 5.795 0.22 6.005 0.83 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.155 0.4 0.365 3.38 ;
      RECT 1.515 0.4 1.725 0.83 ;
      RECT 2.025 0.4 2.235 3.38 ;
      RECT 3.755 0.4 3.965 0.83 ;
      RECT 3.245 0.525 3.755 0.735 ;
      RECT 3.245 0.735 3.455 3.38 ;
      RECT 0.685 1.195 2.025 1.405 ;
      RECT 2.695 1.195 3.01 1.405 ;
      RECT 2.735 1.405 2.945 1.985 ;
      RECT 1.475 1.59 1.765 1.8 ;
      RECT 1.515 1.8 1.725 3.38 ;
      RECT 0.365 1.985 1.195 2.195 ;
      RECT 2.735 1.985 3.01 2.195 ;
      RECT 3.455 1.985 4.54 2.195 ;
    LAYER Metal2 ;
      RECT 1.475 0.53 2.74 0.73 ;
      RECT 2.74 0.53 2.94 1.445 ;
      RECT 1.52 0.73 1.72 1.84 ;
  END
END kp_cpg_n

END LIBRARY
