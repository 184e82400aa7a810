MACRO pgen_1
  SIZE 23.00 BY 3.84 ;
  PIN Pb
    PORT
      LAYER Metal2 ;
        RECT 0.38 0.67 0.58 0.87 ;
    END
  END Pb
  PIN P
    PORT
      LAYER Metal2 ;
        RECT 22.42 3.01 22.62 3.21 ;
    END
  END P
END pgen_1
