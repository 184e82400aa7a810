# Pins and metal of small cells, read with cases/views/pins.txt
VERSION 5.8 ;

MACRO good
  CLASS CORE ;
  SIZE 0.96 BY 3.84 ;
  SITE OmbreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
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
        RECT 0.4 0.6 0.56 1.5 ;
  END
END good

MACRO label_on_edge
  CLASS CORE ;
  SIZE 0.96 BY 3.84 ;
  SITE OmbreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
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
        RECT 0.4 0.6 0.56 1.5 ;
  END
END label_on_edge

MACRO label_outside
  CLASS CORE ;
  SIZE 0.96 BY 3.84 ;
  SITE OmbreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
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
        RECT 0.4 0.6 0.56 1.5 ;
  END
END label_outside

MACRO label_wrong_text
  CLASS CORE ;
  SIZE 0.96 BY 3.84 ;
  SITE OmbreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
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
        RECT 0.4 0.6 0.56 1.5 ;
  END
END label_wrong_text

MACRO no_pin_shape
  CLASS CORE ;
  SIZE 0.96 BY 3.84 ;
  SITE OmbreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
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
        RECT 0.4 0.6 0.56 1.5 ;
  END
END no_pin_shape

MACRO pin_off_metal
  CLASS CORE ;
  SIZE 0.96 BY 3.84 ;
  SITE OmbreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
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
        RECT 0.1 1.24 0.865 1.44 ;
    END
  END A
  OBS
      LAYER Metal1 ;
        RECT 0.4 0.6 0.56 1.5 ;
  END
END pin_off_metal

MACRO stray_metal
  CLASS CORE ;
  SIZE 0.96 BY 3.84 ;
  SITE OmbreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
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
        RECT 0.4 0.6 0.56 1.5 ;
  END
END stray_metal

MACRO obstruction_short
  CLASS CORE ;
  SIZE 0.96 BY 3.84 ;
  SITE OmbreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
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
        RECT 0.4 0.6 0.56 1.5 ;
  END
END obstruction_short

MACRO metal3_pin
  CLASS CORE ;
  SIZE 0.96 BY 3.84 ;
  SITE OmbreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.38 1.24 0.58 1.44 ;
    END
  END A
END metal3_pin

END LIBRARY
