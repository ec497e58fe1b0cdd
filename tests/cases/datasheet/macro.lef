VERSION 5.7 ;
MACRO demo
  CLASS BLOCK ;
  ORIGIN 0.500 -2.000 ;
  SIZE 100.000 BY 50.000 ;
  PIN west
    PORT
      LAYER met3 ;
        RECT -0.500 21.800 1.500 22.200 ;
    END
  END west
  PIN south
    PORT
      LAYER met2 ;
        RECT 40.000 2.000 41.000 3.000 ;
    END
  END south
  PIN east
    PORT
      LAYER met3 ;
        RECT 60.000 29.800 99.500 30.200 ;
    END
  END east
  OBS
      LAYER met1 ;
        RECT 0.000 2.000 99.000 51.000 ;
  END
END demo
END LIBRARY
