VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE probefabric_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 2.380 ;
END probefabric_site

END LIBRARY
