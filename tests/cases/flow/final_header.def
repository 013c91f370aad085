VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN lane_logic ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 573120 570360 ) ;
COMPONENTS 7321 ;
    - _00000_ sg13g2_inv_1 + PLACED ( 104160 79380 ) N ;
END COMPONENTS
