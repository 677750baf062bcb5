VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO zebias
  CLASS BLOCK ;
  FOREIGN zebias ;
  ORIGIN 0.000 0.000 ;
  SIZE 97.970 BY 161.690 ;
  PIN pd
    PORT
      LAYER met4 ;
        RECT 0.000 90.000 2.000 91.200 ;
    END
  END pd
  PIN iout1
    PORT
      LAYER met4 ;
        RECT 0.000 0.000 2.000 2.000 ;
    END
  END iout1
  PIN vdd
    PORT
      LAYER met4 ;
        RECT 0.000 160.090 6.640 161.690 ;
    END
  END vdd
  OBS
      LAYER met3 ;
        RECT 0.000 0.000 97.150 161.290 ;
  END
END zebias
END LIBRARY
