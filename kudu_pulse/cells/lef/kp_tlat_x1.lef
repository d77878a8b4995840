VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO kp_tlat_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kp_tlat_x1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.765 1.59 3.255 1.8 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.175 1.985 1.64 2.195 ;
    END
  END DB
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.175 1.195 1.665 1.405 ;
    END
  END P
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.155 0.4 0.365 1.195 ;
        RECT 0.115 1.195 0.405 1.405 ;
        RECT 0.115 1.985 0.405 2.195 ;
        RECT 0.155 2.195 0.365 3.38 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.355 0.4 4.565 3.38 ;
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
        RECT 1.685 2.95 1.895 3.56 ;
        RECT 3.845 2.95 4.055 3.56 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.665 0.22 0.875 0.83 ;
        RECT 1.685 0.22 1.895 0.83 ;
        RECT 3.845 0.22 4.055 0.83 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.175 0.4 1.385 0.83 ;
      RECT 2.255 0.4 2.465 1.195 ;
      RECT 2.765 0.4 2.975 0.83 ;
      RECT 3.275 0.4 3.485 0.83 ;
      RECT 2.215 1.195 3.795 1.405 ;
      RECT 0.385 1.59 2.255 1.8 ;
      RECT 2.255 1.59 2.465 2.38 ;
      RECT 3.235 1.985 3.525 2.195 ;
      RECT 3.275 2.195 3.485 3.38 ;
      RECT 2.16 2.38 3.275 2.59 ;
      RECT 2.255 2.95 2.465 3.38 ;
    LAYER Metal2 ;
      RECT 1.135 0.53 3.015 0.73 ;
      RECT 3.235 0.53 3.525 0.73 ;
      RECT 3.28 0.73 3.48 2.235 ;
      RECT 0.16 1.155 0.36 2.235 ;
      RECT 2.26 1.155 2.46 3.05 ;
      RECT 2.215 3.05 2.505 3.25 ;
  END
END kp_tlat_x1

END LIBRARY
