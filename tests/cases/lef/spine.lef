# Metal2 at and just past the spine keepouts of a 2.88 um cell
VERSION 5.8 ;

MACRO at_limit
  CLASS CORE ;
  SIZE 2.88 BY 3.84 ;
  SITE OmbreSite ;
  PIN Pb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.38 1.24 0.58 1.44 ;
        RECT 0.38 1.24 1.5 1.44 ;
    END
  END Pb
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.3 3.01 2.5 3.21 ;
        RECT 1.0 3.01 2.5 3.21 ;
    END
  END P
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.86 2.06 1.06 2.26 ;
        RECT 0.82 2.06 2.06 2.26 ;
    END
  END A
  OBS
      LAYER Metal2 ;
        RECT 0.82 0.26 2.06 0.46 ;
  END
END at_limit

MACRO left_past
  CLASS CORE ;
  SIZE 2.88 BY 3.84 ;
  SITE OmbreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.86 2.06 1.06 2.26 ;
        RECT 0.815 2.06 2.06 2.26 ;
    END
  END A
END left_past

MACRO right_past
  CLASS CORE ;
  SIZE 2.88 BY 3.84 ;
  SITE OmbreSite ;
  OBS
      LAYER Metal2 ;
        RECT 0.82 0.26 2.065 0.46 ;
  END
END right_past

MACRO spine_on_wrong_side
  CLASS CORE ;
  SIZE 2.88 BY 3.84 ;
  SITE OmbreSite ;
  PIN Pb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.38 1.24 0.58 1.44 ;
        RECT 0.38 1.24 2.5 1.44 ;
    END
  END Pb
END spine_on_wrong_side

END LIBRARY
