# lark_dsite: the slice site of lark-prescaler, two 3.78 um CoreSite rows high
# (the design reference, section 1).
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE lark_dsite
  CLASS CORE ;
  SYMMETRY X ;
  SIZE 0.48 BY 7.56 ;
END lark_dsite

END LIBRARY
