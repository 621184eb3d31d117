VERSION 5.8 ;
DESIGN jamgm_seq ;
UNITS DISTANCE MICRONS 2000 ;
DIEAREA ( 0 0 ) ( 300000 250000 ) ;
END DESIGN
