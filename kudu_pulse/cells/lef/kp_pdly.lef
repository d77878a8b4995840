VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO kp_pdly
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kp_pdly 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.31 1.59 3.57 1.8 ;
        RECT 3.335 1.8 3.545 2.195 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.155 0.4 0.365 3.38 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0.665 2.95 0.875 3.56 ;
        RECT 2.795 2.95 3.005 3.56 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.665 0.22 0.875 0.83 ;
        RECT 2.795 0.22 3.005 0.83 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.205 0.4 1.415 3.38 ;
      RECT 1.715 0.4 1.925 1.195 ;
      RECT 3.875 0.4 4.085 3.38 ;
      RECT 1.69 1.195 1.95 1.405 ;
      RECT 2.23 1.195 3.875 1.405 ;
      RECT 1.715 1.405 1.925 3.38 ;
      RECT 0.6 1.59 1.205 1.8 ;
  END
END kp_pdly

END LIBRARY
