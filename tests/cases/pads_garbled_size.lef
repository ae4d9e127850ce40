VERSION 5.7 ;

MACRO pad_in
    CLASS PAD INPUT ;
    SIZE 60.000 BY 120.000 ;
END pad_in

MACRO pad_out
    CLASS PAD OUTPUT ;
    SIZE 6O.000 BY 120.000 ;
END pad_out

END LIBRARY
