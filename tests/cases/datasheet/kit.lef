VERSION 5.8 ;

PROPERTYDEFINITIONS
  MACRO CatenaDesignType STRING ;
END PROPERTYDEFINITIONS

MACRO small_nand2
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  PROPERTY CatenaDesignType "deviceLevel" ;
END small_nand2

MACRO small_or3
  CLASS CORE ;
  SIZE 2.4 BY 3.78 ;
END small_or3
