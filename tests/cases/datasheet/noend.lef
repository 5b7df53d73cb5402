MACRO small_nand2
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
