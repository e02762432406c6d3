VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO case
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN case 0 0 ;
  SIZE 40 BY 30 ;
  SYMMETRY X Y ;
  PIN iin
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 0 13 3 15 ;
    END
  END iin
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal2 ;
        RECT 10 26 30 30 ;
    END
  END vdd
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 38 10 40 10.4 ;
    END
  END out
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 5 0 35 1 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0 0 4.82 1.18 ;
      RECT 35.18 0 40 1.18 ;
      RECT 0 1.18 40 30 ;
    LAYER Metal2 ;
      RECT 0 0 40 ;
    LAYER Metal3 ;
      RECT 0 0 40 9.79 ;
      RECT 0 9.79 37.79 10.61 ;
      RECT 0 10.61 40 30 ;
    LAYER Metal4 ;
      RECT 0 0 40 30 ;
    LAYER Metal5 ;
      RECT 0 0 40 30 ;
    LAYER TopMetal1 ;
      RECT 0 0 40 11.36 ;
      RECT 4.64 11.36 40 16.64 ;
      RECT 0 16.64 40 30 ;
    LAYER TopMetal2 ;
      RECT 0 0 40 24 ;
      RECT 0 24 8 30 ;
      RECT 32 24 40 30 ;
  END
END case

END LIBRARY
