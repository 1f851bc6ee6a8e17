# tech.lef    layers of a technology LEF for the DEF reader: routing
# layers with their default WIDTH, spacing-table rows that also start
# with WIDTH, a cut layer and a via, in the form of the kit's file
VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

LAYER Metal1
  TYPE		ROUTING ;
  DIRECTION	HORIZONTAL ;
  WIDTH		0.16 ;
END Metal1

LAYER Metal2
  TYPE		ROUTING ;
  DIRECTION	VERTICAL ;
  WIDTH		0.20 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00    1.00    10.00
  WIDTH 0.00        0.21    0.21    0.21
  WIDTH 10.0        0.21    0.24    0.60 ;
  MINIMUMCUT 2 WIDTH 1.4 ;
END Metal2

LAYER Via2
  TYPE	CUT ;
  WIDTH 	0.19 ;
END Via2

LAYER Metal3
  TYPE		ROUTING ;
  WIDTH		0.20 ;
END Metal3

LAYER Metal4
  TYPE		ROUTING ;
  WIDTH		0.20 ;
END Metal4

LAYER Metal5
  TYPE		ROUTING ;
  WIDTH		0.20 ;
END Metal5

Via  Via2_YX DEFAULT
  LAYER Metal2 ;
    RECT -0.145 -0.1 0.145 0.1 ;
  LAYER Via2 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal3 ;
    RECT -0.1 -0.145 0.1 0.145 ;
END Via2_YX

END LIBRARY
