VERSION 5.7 ;
BUSBITCHARS "[]" ;

MACRO case_area
  CLASS CORE ;
  SIZE 1.234 BY 2.5 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.100 0.100 0.200 0.200 ;
    END
  END A
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
  END Z
  PIN KAPWR
    DIRECTION INOUT ;
    USE POWER ;
  END KAPWR
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
  END VGND
END case_area

MACRO case_nosize
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
END case_nosize

MACRO case_badsize
  CLASS CORE ;
  SIZE 1.380 BY ;
END case_badsize

MACRO case_nodirection
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  PIN A
    USE SIGNAL ;
  END A
END case_nodirection
