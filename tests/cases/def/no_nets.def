# no_nets.def    small.def without its NETS section
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN egal_pe ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 45000 ) ;
VIAS 1 ;
    - via3_4_800_440_1_2_410_410 + VIARULE via3Array + CUTSIZE 190 190  + LAYERS Metal3 Via3 Metal4  + CUTSPACING 220 220  + ENCLOSURE 50 5 100 50  + ROWCOL 1 2  ;
END VIAS
SPECIALNETS 3 ;
    - PC0 ( PIN PC0 ) + USE CLOCK
      + FIXED Metal5 400 + SHAPE STRIPE ( 0 10000 ) ( 30000 10000 )
      NEW Metal3 200 + SHAPE STRIPE ( 5000 20000 ) ( 5720 20000 )
      NEW Metal3 0 + SHAPE STRIPE ( 5360 20000 ) Via3_XY
      NEW Metal4 0 + SHAPE STRIPE ( 5360 20000 ) Via4_YX ;
    - PC1 ( PIN PC1 ) + USE CLOCK
      + FIXED Metal4 200 + SHAPE STRIPE ( 20000 30000 ) ( 20000 30720 )
      NEW Metal4 200 + SHAPE STRIPE ( 25000 0 ) ( 25000 5000 )
      NEW Metal3 0 + SHAPE STRIPE ( 25000 4000 ) via3_4_800_440_1_2_410_410
      + RECT Metal5 ( 26000 40000 ) ( 28000 40400 ) ;
    - VSS ( PIN VSS ) ( * VSS ) + USE GROUND
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 0 0 ) ( 40000 0 ) ;
END SPECIALNETS
END DESIGN
