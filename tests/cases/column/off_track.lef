MACRO pgen_1
  SIZE 23.04 BY 3.84 ;
  PIN Pb
    PORT
      LAYER Metal2 ;
        RECT 0.38 0.67 0.58 0.87 ;
    END
  END Pb
  PIN P
    PORT
      LAYER Metal2 ;
        RECT 21.98 3.01 22.18 3.21 ;
    END
  END P
END pgen_1
