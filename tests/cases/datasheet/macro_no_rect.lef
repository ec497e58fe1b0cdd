MACRO demo
  SIZE 100.000 BY 50.000 ;
  PIN west
    PORT
      LAYER met3 ;
    END
  END west
END demo
