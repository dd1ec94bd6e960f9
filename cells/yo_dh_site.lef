# The project's double-height site (the specification, section 2.1),
# written by yokededge.lef. Read it before the cell LEFs.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE yo_dh
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END yo_dh

END LIBRARY
