VERSION 5.7 ;

PROPERTYDEFINITIONS
    MACRO padKind STRING ;
END PROPERTYDEFINITIONS

# odd widths on spacers and corners only
MACRO pad_corner
    CLASS PAD SPACER ;
    SIZE 120.000 BY 120.000 ;
END pad_corner

MACRO pad_corner_cell
    CLASS CORNER ;
    SIZE 130.000 BY 130.000 ;
END pad_corner_cell

MACRO pad_fill_a
    CLASS PAD SPACER ;
    SIZE 2.500 BY 120.000 ;
END pad_fill_a

MACRO pad_plain
    CLASS PAD ;
    SIZE 7.000 BY 120.000 ;
END pad_plain

MACRO pad_in
    CLASS PAD INPUT ;
    SIZE 60.000 BY 120.000 ;
    PROPERTY padKind "input ; # not a comment" ;
  PIN p2c
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal2 ;
        RECT 29.830 100.000 30.120 120.000 ;
    END
  END p2c
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 60.000 120.000 ;
  END
END pad_in

MACRO pad_supply
    CLASS PAD POWER ;
    SIZE 60.000 BY 120.000 ;
END pad_supply

MACRO pad_bidir
    CLASS PAD INOUT ;
    SIZE 60.000 BY 120.000 ;
END pad_bidir

END LIBRARY
