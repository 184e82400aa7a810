# Access rects at and just past the pin-access limits
VERSION 5.8 ;

MACRO first_site
  CLASS CORE ;
  SIZE 10.56 BY 3.84 ;
  SITE OmbreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.22 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.38 1.24 0.58 1.44 ;
        RECT -0.2 1.24 10.4 1.44 ;
    END
  END A
END first_site

MACRO far_site
  CLASS CORE ;
  SIZE 10.56 BY 3.84 ;
  SITE OmbreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.22 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.98 3.01 10.18 3.21 ;
        RECT 6.775 3.01 10.225 3.21 ;
    END
  END A
END far_site

MACRO origin
  CLASS CORE ;
  SIZE 10.56 BY 3.84 ;
  SITE OmbreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.22 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -0.1 1.24 0.1 1.44 ;
        RECT -0.2 1.24 10.4 1.44 ;
    END
  END A
END origin

MACRO off_pitch
  CLASS CORE ;
  SIZE 10.56 BY 3.84 ;
  SITE OmbreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.22 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.385 1.24 0.585 1.44 ;
        RECT -0.2 1.24 10.4 1.44 ;
    END
  END A
END off_pitch

MACRO half_site
  CLASS CORE ;
  SIZE 10.56 BY 3.84 ;
  SITE OmbreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.22 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 1.24 0.82 1.44 ;
        RECT -0.2 1.24 10.4 1.44 ;
    END
  END A
END half_site

MACRO narrow
  CLASS CORE ;
  SIZE 10.56 BY 3.84 ;
  SITE OmbreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.22 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.381 1.24 0.579 1.44 ;
        RECT -0.2 1.24 10.4 1.44 ;
    END
  END A
END narrow

MACRO wide
  CLASS CORE ;
  SIZE 10.56 BY 3.84 ;
  SITE OmbreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.22 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.379 1.24 0.581 1.44 ;
        RECT -0.2 1.24 10.4 1.44 ;
    END
  END A
END wide

END LIBRARY
