# garbled.def    small.def with a point of net p left unclosed (line 36)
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
NETS 9 ;
    - PC0 ( PIN PC0 ) ( x_one PC ) + USE CLOCK ;
    - PC1 ( PIN PC1 ) ( x_two PC ) + USE CLOCK ;
    - a ( PIN a ) ( x_one A ) + USE SIGNAL
      + ROUTED Metal4 ( 1000 0 0 ) ( * 11000 )
      NEW Metal3 ( 1000 11000 ) Via3_XY ;
    - a_n ( PIN a_n ) ( x_one A_N ) + USE SIGNAL
      + ROUTED Metal4 ( 1500 0 0 ) ( * 9000 )
      NEW Metal2 ( 1500 9000 ) ( * 9400 ) VIRTUAL ( 1800 9400 ) MASK 1 ( * 9600 ) ;
    - p ( x_one Y ) ( x_two A ) + USE SIGNAL
      + ROUTED Metal2 ( 2000 8000 ) ( * 12000 )
      NEW Metal3 ( 4000 11801 ( 6000 * )
      NEW Metal2 ( 2000 12000 ) Via2_YX
      NEW Metal2 ( 2000 12000 ) RECT ( -100 0 100 300 )  ;
    - p_n ( x_one Y_N ) ( x_two A_N ) + USE SIGNAL
      + ROUTED Metal3 ( 4500 28201 ) ( 5500 * )
      NEW Metal2 ( 3000 12000 ) ( * 14000 ) ;
    - q ( x_two Y ) ( x_cap A ) + USE SIGNAL
      + ROUTED Metal4 ( 28000 29000 ) ( * 32000 )
      NEW Metal3 ( 24000 2000 ) ( 26000 * ) ;
    - q_n ( x_two Y_N ) + USE SIGNAL
      + ROUTED Metal4 ( 11800 29000 0 ) ( * 31000 ) ;
    - z ( PIN z ) ( x_cap Y ) + USE SIGNAL ;
END NETS
END DESIGN
