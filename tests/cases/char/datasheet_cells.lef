VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO case_nand2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_nand2 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END case_nand2

MACRO kit_nand2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kit_nand2 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END kit_nand2

END LIBRARY
