# ==========================================================================
#  views_unclosed.lef -- test case, VREF pin never closed
# ==========================================================================
# Deliberate failing case: the END VREF line is missing.

VERSION 5.7 ;
  BUSBITCHARS "[]" ;
MACRO ivdo__dfd_or8_1
  CLASS CORE ;
  SIZE 9.200 BY 2.720 ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.430 1.120 2.600 1.450 ;
    END
  END A0
  PIN VREF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met2 ;
        RECT 4.000 1.200 4.300 1.500 ;
    END
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 9.200 2.960 ;
    END
  END VPWR
END ivdo__dfd_or8_1
END LIBRARY
