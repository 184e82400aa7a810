VERSION 5.8 ;
SITE OmbreSite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 3.84 ;
END OmbreSite

END LIBRARY
