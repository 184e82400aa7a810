# A two-site cell with one signal pin
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sample
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sample 0 0 ;
  SIZE 0.96 BY 3.84 ;
  SYMMETRY X Y ;
  SITE OmbreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.38 1.24 0.58 1.44 ;
        RECT 0.1 1.24 0.86 1.44 ;
    END
  END A
  OBS
      LAYER Metal1 ;
        RECT 0.4 0.6 wide 1.5 ;
      LAYER Metal2 ;
        RECT 0.1 2.06 0.86 2.26 ;
  END
END sample

END LIBRARY
