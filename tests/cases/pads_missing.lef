VERSION 5.7 ;

MACRO pad_corner
    CLASS PAD SPACER ;
    SIZE 120.000 BY 120.000 ;
END pad_corner

MACRO pad_corner_cell
    CLASS CORNER ;
    SIZE 120.000 BY 120.000 ;
END pad_corner_cell

MACRO pad_fill_a
    CLASS PAD SPACER ;
    SIZE 1.000 BY 120.000 ;
END pad_fill_a

MACRO pad_plain
    CLASS PAD ;
    SIZE 7.000 BY 120.000 ;
END pad_plain

END LIBRARY
