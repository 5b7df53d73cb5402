MACRO small_nand2
  CLASS CORE ;
END small_nand2
