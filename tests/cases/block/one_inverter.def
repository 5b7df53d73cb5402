VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN one_inverter ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 10080 ) ;
COMPONENTS 2 ;
- inv INV_X1 + PLACED ( 1920 5040 ) N ;
- tap TAP + PLACED ( 960 5040 ) N ;
END COMPONENTS
END DESIGN
