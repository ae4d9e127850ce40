VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE pad_site
    CLASS PAD ;
    SIZE 1.00 BY 120.00 ;
END pad_site

MACRO pad_in_a
    CLASS PAD INPUT ;
    ORIGIN 0.000 0.000 ;
    SIZE 60.000 BY 120.000 ;
    SITE pad_site ;
  PIN p2c
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal2 ;
        RECT 29.830 100.000 30.120 120.000 ;
    END
  END p2c
END pad_in_a

MACRO pad_out_b
    CLASS PAD OUTPUT ;
    ORIGIN 0.000 0.000 ;
    SIZE 75.000 BY 120.000 ;
    SITE pad_site ;
  PIN c2p
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 37.000 100.000 37.500 120.000 ;
    END
  END c2p
END pad_out_b

MACRO pad_fill_c
    CLASS PAD SPACER ;
    SIZE 5.000 BY 120.000 ;
END pad_fill_c

END LIBRARY
