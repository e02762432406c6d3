VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

LAYER Metal1
  TYPE ROUTING ;
  WIDTH 0.16 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00 1.00
  WIDTH 0.00 0.18 0.18
  WIDTH 0.30 0.18 0.22 ;
END Metal1

LAYER Metal2
  TYPE ROUTING ;
  WIDTH 0.20 ;
  SPACING 0.21 ;
END Metal2

LAYER Metal3
  TYPE ROUTING ;
  WIDTH 0.20 ;
  SPACING 0.21 ;
END Metal3

LAYER Metal4
  TYPE ROUTING ;
  WIDTH 0.20 ;
  SPACING 0.21 ;
END Metal4

LAYER Metal5
  TYPE ROUTING ;
  WIDTH 0.20 ;
  SPACING 0.21 ;
END Metal5

LAYER TopMetal1
  TYPE ROUTING ;
  WIDTH 1.64 ;
  SPACING 1.64 ;
END TopMetal1

LAYER TopMetal2
  TYPE ROUTING ;
  WIDTH 2 ;
END TopMetal2

END LIBRARY
