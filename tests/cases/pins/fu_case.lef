# fu_case.lef : one cell, three signal pins and its rails, for the crossing count
VERSION 5.7 ;
  BUSBITCHARS "[]" ;

MACRO fu_case
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.105 0.775 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.425 1.235 0.935 ;
        RECT 0.605 0.765 1.065 0.935 ;
      LAYER met1 ;
        RECT 0.145 0.425 0.315 0.935 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.445 1.235 1.870 ;
        RECT 1.065 1.870 1.235 2.295 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 1.380 2.805 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.145 1.445 0.775 2.295 ;
  END
END fu_case

END LIBRARY
