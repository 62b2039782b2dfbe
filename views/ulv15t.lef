VERSION 5.7 ;
SITE ulv15t
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.460 BY 5.100 ;
END ulv15t

END LIBRARY
