# array_3x5_5t: written by purl_tiles/views/lef.py from the array's GDS and recipe
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO array_3x5_5t
  CLASS BLOCK ;
  FOREIGN array_3x5_5t ;
  ORIGIN 0 0 ;
  SIZE 38.42 BY 17.24 ;
  SYMMETRY X Y ;
  PIN BL[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.42 4.95 6.65 5.18 ;
    END
  END BL[0]
  PIN BL[1]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 15.9 4.95 16.13 5.18 ;
    END
  END BL[1]
  PIN BL[2]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 17 4.95 17.23 5.18 ;
    END
  END BL[2]
  PIN BL[3]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 26.48 4.95 26.71 5.18 ;
    END
  END BL[3]
  PIN BL[4]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 27.58 4.95 27.81 5.18 ;
    END
  END BL[4]
  PIN BLB[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 10.61 4.95 10.84 5.18 ;
    END
  END BLB[0]
  PIN BLB[1]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 11.71 4.95 11.94 5.18 ;
    END
  END BLB[1]
  PIN BLB[2]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 21.19 4.95 21.42 5.18 ;
    END
  END BLB[2]
  PIN BLB[3]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 22.29 4.95 22.52 5.18 ;
    END
  END BLB[3]
  PIN BLB[4]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 31.77 4.95 32 5.18 ;
    END
  END BLB[4]
  PIN RWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 4.725 0.38 4.985 ;
    END
  END RWL[0]
  PIN RWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 6.105 0.38 6.365 ;
    END
  END RWL[1]
  PIN RWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 6.645 0.38 6.905 ;
    END
  END RWL[2]
  PIN WWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 5.13 0.38 5.39 ;
    END
  END WWL[0]
  PIN WWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 5.7 0.38 5.96 ;
    END
  END WWL[1]
  PIN WWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 7.05 0.38 7.31 ;
    END
  END WWL[2]
  PIN PCHG_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 0.565 0.38 0.825 ;
    END
  END PCHG_B
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 13.29 0.38 13.55 ;
    END
  END WE
  PIN DIN[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.87 15.955 8.1 16.185 ;
    END
  END DIN[0]
  PIN DIN[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 14.45 15.955 14.68 16.185 ;
    END
  END DIN[1]
  PIN DIN[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 18.45 15.955 18.68 16.185 ;
    END
  END DIN[2]
  PIN DIN[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 25.03 15.955 25.26 16.185 ;
    END
  END DIN[3]
  PIN DIN[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 29.03 15.955 29.26 16.185 ;
    END
  END DIN[4]
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.217 2.415 0.477 2.675 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 0.217 2.955 0.477 3.215 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.165 0.165 0.335 17.075 ;
      RECT 0.335 0.165 38.085 0.335 ;
      RECT 38.085 0.165 38.255 17.075 ;
      RECT 3.175 0.61 3.505 0.78 ;
      RECT 34.915 0.61 35.245 0.78 ;
      RECT 7.595 0.915 9.645 1.085 ;
      RECT 12.905 0.915 14.955 1.085 ;
      RECT 18.175 0.915 20.225 1.085 ;
      RECT 23.485 0.915 25.535 1.085 ;
      RECT 28.755 0.915 30.805 1.085 ;
      RECT 6.37 1.345 9.645 1.515 ;
      RECT 12.905 1.345 16.18 1.515 ;
      RECT 16.95 1.345 20.225 1.515 ;
      RECT 23.485 1.345 26.76 1.515 ;
      RECT 27.53 1.345 30.805 1.515 ;
      RECT 7.595 1.775 9.645 1.945 ;
      RECT 12.905 1.775 14.955 1.945 ;
      RECT 18.175 1.775 20.225 1.945 ;
      RECT 23.485 1.775 25.535 1.945 ;
      RECT 28.755 1.775 30.805 1.945 ;
      RECT 2.645 2.46 4.375 2.63 ;
      RECT 7.595 2.46 9.325 2.63 ;
      RECT 13.225 2.46 14.955 2.63 ;
      RECT 18.175 2.46 19.905 2.63 ;
      RECT 23.805 2.46 25.535 2.63 ;
      RECT 28.755 2.46 30.485 2.63 ;
      RECT 34.385 2.46 36.115 2.63 ;
      RECT 0.53 3 1.625 3.17 ;
      RECT 4.705 3 5.385 3.17 ;
      RECT 6.585 3 7.265 3.17 ;
      RECT 10.345 3 12.205 3.17 ;
      RECT 15.285 3 15.965 3.17 ;
      RECT 17.165 3 17.845 3.17 ;
      RECT 20.925 3 22.785 3.17 ;
      RECT 25.865 3 26.545 3.17 ;
      RECT 27.745 3 28.425 3.17 ;
      RECT 31.505 3 33.365 3.17 ;
      RECT 36.445 3 37.125 3.17 ;
      RECT 1.08 3.54 1.41 3.71 ;
      RECT 4.045 3.54 4.375 3.71 ;
      RECT 4.705 3.54 5.6 3.71 ;
      RECT 6.37 3.54 7.265 3.71 ;
      RECT 7.595 3.54 7.925 3.71 ;
      RECT 10.56 3.54 10.89 3.71 ;
      RECT 11.66 3.54 11.99 3.71 ;
      RECT 14.625 3.54 14.955 3.71 ;
      RECT 15.285 3.54 16.18 3.71 ;
      RECT 16.95 3.54 17.845 3.71 ;
      RECT 18.175 3.54 18.505 3.71 ;
      RECT 21.14 3.54 21.47 3.71 ;
      RECT 22.24 3.54 22.57 3.71 ;
      RECT 25.205 3.54 25.535 3.71 ;
      RECT 25.865 3.54 26.76 3.71 ;
      RECT 27.53 3.54 28.425 3.71 ;
      RECT 28.755 3.54 29.085 3.71 ;
      RECT 31.72 3.54 32.05 3.71 ;
      RECT 32.82 3.54 33.15 3.71 ;
      RECT 35.785 3.54 36.115 3.71 ;
      RECT 36.445 3.54 37.34 3.71 ;
      RECT 0.61 3.745 0.78 4.075 ;
      RECT 11.19 3.745 11.36 4.075 ;
      RECT 21.77 3.745 21.94 4.075 ;
      RECT 32.35 3.745 32.52 4.075 ;
      RECT 2.725 3.78 2.895 4.25 ;
      RECT 2.895 3.78 3.845 3.95 ;
      RECT 8.125 3.78 9.075 3.95 ;
      RECT 9.075 3.78 9.245 4.25 ;
      RECT 13.305 3.78 13.475 4.25 ;
      RECT 13.475 3.78 14.425 3.95 ;
      RECT 18.705 3.78 19.655 3.95 ;
      RECT 19.655 3.78 19.825 4.25 ;
      RECT 23.885 3.78 24.055 4.25 ;
      RECT 24.055 3.78 25.005 3.95 ;
      RECT 29.285 3.78 30.235 3.95 ;
      RECT 30.235 3.78 30.405 4.25 ;
      RECT 34.465 3.78 34.635 4.25 ;
      RECT 34.635 3.78 35.585 3.95 ;
      RECT 1.08 4 2.725 4.17 ;
      RECT 9.245 4 10.89 4.17 ;
      RECT 11.66 4 13.305 4.17 ;
      RECT 19.825 4 21.47 4.17 ;
      RECT 22.24 4 23.885 4.17 ;
      RECT 30.405 4 32.05 4.17 ;
      RECT 32.82 4 34.465 4.17 ;
      RECT 4.045 4.07 4.295 4.43 ;
      RECT 4.295 4.07 5.6 4.24 ;
      RECT 6.37 4.07 7.675 4.24 ;
      RECT 7.675 4.07 7.925 4.43 ;
      RECT 14.625 4.07 14.875 4.43 ;
      RECT 14.875 4.07 16.18 4.24 ;
      RECT 16.95 4.07 18.255 4.24 ;
      RECT 18.255 4.07 18.505 4.43 ;
      RECT 25.205 4.07 25.455 4.43 ;
      RECT 25.455 4.07 26.76 4.24 ;
      RECT 27.53 4.07 28.835 4.24 ;
      RECT 28.835 4.07 29.085 4.43 ;
      RECT 35.785 4.07 36.035 4.43 ;
      RECT 36.035 4.07 37.34 4.24 ;
      RECT 5.9 4.15 6.07 4.48 ;
      RECT 16.48 4.15 16.65 4.48 ;
      RECT 27.06 4.15 27.23 4.48 ;
      RECT 37.64 4.15 37.81 4.48 ;
      RECT 3.515 4.26 4.045 4.43 ;
      RECT 7.925 4.26 8.455 4.43 ;
      RECT 14.095 4.26 14.625 4.43 ;
      RECT 18.505 4.26 19.035 4.43 ;
      RECT 24.675 4.26 25.205 4.43 ;
      RECT 29.085 4.26 29.615 4.43 ;
      RECT 35.255 4.26 35.785 4.43 ;
      RECT 1.08 4.5 1.41 4.67 ;
      RECT 2.645 4.5 2.975 4.67 ;
      RECT 5.27 4.5 5.6 4.67 ;
      RECT 6.37 4.5 6.7 4.67 ;
      RECT 8.995 4.5 9.325 4.67 ;
      RECT 10.56 4.5 10.89 4.67 ;
      RECT 11.66 4.5 11.99 4.67 ;
      RECT 13.225 4.5 13.555 4.67 ;
      RECT 15.85 4.5 16.18 4.67 ;
      RECT 16.95 4.5 17.28 4.67 ;
      RECT 19.575 4.5 19.905 4.67 ;
      RECT 21.14 4.5 21.47 4.67 ;
      RECT 22.24 4.5 22.57 4.67 ;
      RECT 23.805 4.5 24.135 4.67 ;
      RECT 26.43 4.5 26.76 4.67 ;
      RECT 27.53 4.5 27.86 4.67 ;
      RECT 30.155 4.5 30.485 4.67 ;
      RECT 31.72 4.5 32.05 4.67 ;
      RECT 32.82 4.5 33.15 4.67 ;
      RECT 34.385 4.5 34.715 4.67 ;
      RECT 37.01 4.5 37.34 4.67 ;
      RECT 5.9 4.69 6.07 5.02 ;
      RECT 16.48 4.69 16.65 5.02 ;
      RECT 27.06 4.69 27.23 5.02 ;
      RECT 37.64 4.69 37.81 5.02 ;
      RECT 3.515 4.74 4.045 4.91 ;
      RECT 4.045 4.74 4.295 5.1 ;
      RECT 7.675 4.74 7.925 5.1 ;
      RECT 7.925 4.74 8.455 4.91 ;
      RECT 14.095 4.74 14.625 4.91 ;
      RECT 14.625 4.74 14.875 5.1 ;
      RECT 18.255 4.74 18.505 5.1 ;
      RECT 18.505 4.74 19.035 4.91 ;
      RECT 24.675 4.74 25.205 4.91 ;
      RECT 25.205 4.74 25.455 5.1 ;
      RECT 28.835 4.74 29.085 5.1 ;
      RECT 29.085 4.74 29.615 4.91 ;
      RECT 35.255 4.74 35.785 4.91 ;
      RECT 35.785 4.74 36.035 5.1 ;
      RECT 2.725 4.92 2.895 5.39 ;
      RECT 9.075 4.92 9.245 5.39 ;
      RECT 13.305 4.92 13.475 5.39 ;
      RECT 19.655 4.92 19.825 5.39 ;
      RECT 23.885 4.92 24.055 5.39 ;
      RECT 30.235 4.92 30.405 5.39 ;
      RECT 34.465 4.92 34.635 5.39 ;
      RECT 4.295 4.93 5.6 5.1 ;
      RECT 6.37 4.93 7.675 5.1 ;
      RECT 14.875 4.93 16.18 5.1 ;
      RECT 16.95 4.93 18.255 5.1 ;
      RECT 25.455 4.93 26.76 5.1 ;
      RECT 27.53 4.93 28.835 5.1 ;
      RECT 36.035 4.93 37.34 5.1 ;
      RECT 1.08 5 2.725 5.17 ;
      RECT 9.245 5 10.89 5.17 ;
      RECT 11.66 5 13.305 5.17 ;
      RECT 19.825 5 21.47 5.17 ;
      RECT 22.24 5 23.885 5.17 ;
      RECT 30.405 5 32.05 5.17 ;
      RECT 32.82 5 34.465 5.17 ;
      RECT 0.61 5.095 0.78 5.425 ;
      RECT 11.19 5.095 11.36 5.425 ;
      RECT 21.77 5.095 21.94 5.425 ;
      RECT 32.35 5.095 32.52 5.425 ;
      RECT 2.895 5.22 3.845 5.39 ;
      RECT 8.125 5.22 9.075 5.39 ;
      RECT 13.475 5.22 14.425 5.39 ;
      RECT 18.705 5.22 19.655 5.39 ;
      RECT 24.055 5.22 25.005 5.39 ;
      RECT 29.285 5.22 30.235 5.39 ;
      RECT 34.635 5.22 35.585 5.39 ;
      RECT 1.08 5.46 1.41 5.63 ;
      RECT 4.045 5.46 4.375 5.63 ;
      RECT 4.705 5.46 5.6 5.63 ;
      RECT 6.37 5.46 7.265 5.63 ;
      RECT 7.595 5.46 7.925 5.63 ;
      RECT 10.56 5.46 10.89 5.63 ;
      RECT 11.66 5.46 11.99 5.63 ;
      RECT 14.625 5.46 14.955 5.63 ;
      RECT 15.285 5.46 16.18 5.63 ;
      RECT 16.95 5.46 17.845 5.63 ;
      RECT 18.175 5.46 18.505 5.63 ;
      RECT 21.14 5.46 21.47 5.63 ;
      RECT 22.24 5.46 22.57 5.63 ;
      RECT 25.205 5.46 25.535 5.63 ;
      RECT 25.865 5.46 26.76 5.63 ;
      RECT 27.53 5.46 28.425 5.63 ;
      RECT 28.755 5.46 29.085 5.63 ;
      RECT 31.72 5.46 32.05 5.63 ;
      RECT 32.82 5.46 33.15 5.63 ;
      RECT 35.785 5.46 36.115 5.63 ;
      RECT 36.445 5.46 37.34 5.63 ;
      RECT 0.61 5.665 0.78 5.995 ;
      RECT 11.19 5.665 11.36 5.995 ;
      RECT 21.77 5.665 21.94 5.995 ;
      RECT 32.35 5.665 32.52 5.995 ;
      RECT 2.725 5.7 2.895 6.17 ;
      RECT 2.895 5.7 3.845 5.87 ;
      RECT 8.125 5.7 9.075 5.87 ;
      RECT 9.075 5.7 9.245 6.17 ;
      RECT 13.305 5.7 13.475 6.17 ;
      RECT 13.475 5.7 14.425 5.87 ;
      RECT 18.705 5.7 19.655 5.87 ;
      RECT 19.655 5.7 19.825 6.17 ;
      RECT 23.885 5.7 24.055 6.17 ;
      RECT 24.055 5.7 25.005 5.87 ;
      RECT 29.285 5.7 30.235 5.87 ;
      RECT 30.235 5.7 30.405 6.17 ;
      RECT 34.465 5.7 34.635 6.17 ;
      RECT 34.635 5.7 35.585 5.87 ;
      RECT 1.08 5.92 2.725 6.09 ;
      RECT 9.245 5.92 10.89 6.09 ;
      RECT 11.66 5.92 13.305 6.09 ;
      RECT 19.825 5.92 21.47 6.09 ;
      RECT 22.24 5.92 23.885 6.09 ;
      RECT 30.405 5.92 32.05 6.09 ;
      RECT 32.82 5.92 34.465 6.09 ;
      RECT 4.045 5.99 4.295 6.35 ;
      RECT 4.295 5.99 5.6 6.16 ;
      RECT 6.37 5.99 7.675 6.16 ;
      RECT 7.675 5.99 7.925 6.35 ;
      RECT 14.625 5.99 14.875 6.35 ;
      RECT 14.875 5.99 16.18 6.16 ;
      RECT 16.95 5.99 18.255 6.16 ;
      RECT 18.255 5.99 18.505 6.35 ;
      RECT 25.205 5.99 25.455 6.35 ;
      RECT 25.455 5.99 26.76 6.16 ;
      RECT 27.53 5.99 28.835 6.16 ;
      RECT 28.835 5.99 29.085 6.35 ;
      RECT 35.785 5.99 36.035 6.35 ;
      RECT 36.035 5.99 37.34 6.16 ;
      RECT 5.9 6.07 6.07 6.4 ;
      RECT 16.48 6.07 16.65 6.4 ;
      RECT 27.06 6.07 27.23 6.4 ;
      RECT 37.64 6.07 37.81 6.4 ;
      RECT 3.515 6.18 4.045 6.35 ;
      RECT 7.925 6.18 8.455 6.35 ;
      RECT 14.095 6.18 14.625 6.35 ;
      RECT 18.505 6.18 19.035 6.35 ;
      RECT 24.675 6.18 25.205 6.35 ;
      RECT 29.085 6.18 29.615 6.35 ;
      RECT 35.255 6.18 35.785 6.35 ;
      RECT 1.08 6.42 1.41 6.59 ;
      RECT 2.645 6.42 2.975 6.59 ;
      RECT 5.27 6.42 5.6 6.59 ;
      RECT 6.37 6.42 6.7 6.59 ;
      RECT 8.995 6.42 9.325 6.59 ;
      RECT 10.56 6.42 10.89 6.59 ;
      RECT 11.66 6.42 11.99 6.59 ;
      RECT 13.225 6.42 13.555 6.59 ;
      RECT 15.85 6.42 16.18 6.59 ;
      RECT 16.95 6.42 17.28 6.59 ;
      RECT 19.575 6.42 19.905 6.59 ;
      RECT 21.14 6.42 21.47 6.59 ;
      RECT 22.24 6.42 22.57 6.59 ;
      RECT 23.805 6.42 24.135 6.59 ;
      RECT 26.43 6.42 26.76 6.59 ;
      RECT 27.53 6.42 27.86 6.59 ;
      RECT 30.155 6.42 30.485 6.59 ;
      RECT 31.72 6.42 32.05 6.59 ;
      RECT 32.82 6.42 33.15 6.59 ;
      RECT 34.385 6.42 34.715 6.59 ;
      RECT 37.01 6.42 37.34 6.59 ;
      RECT 5.9 6.61 6.07 6.94 ;
      RECT 16.48 6.61 16.65 6.94 ;
      RECT 27.06 6.61 27.23 6.94 ;
      RECT 37.64 6.61 37.81 6.94 ;
      RECT 3.515 6.66 4.045 6.83 ;
      RECT 4.045 6.66 4.295 7.02 ;
      RECT 7.675 6.66 7.925 7.02 ;
      RECT 7.925 6.66 8.455 6.83 ;
      RECT 14.095 6.66 14.625 6.83 ;
      RECT 14.625 6.66 14.875 7.02 ;
      RECT 18.255 6.66 18.505 7.02 ;
      RECT 18.505 6.66 19.035 6.83 ;
      RECT 24.675 6.66 25.205 6.83 ;
      RECT 25.205 6.66 25.455 7.02 ;
      RECT 28.835 6.66 29.085 7.02 ;
      RECT 29.085 6.66 29.615 6.83 ;
      RECT 35.255 6.66 35.785 6.83 ;
      RECT 35.785 6.66 36.035 7.02 ;
      RECT 2.725 6.84 2.895 7.31 ;
      RECT 9.075 6.84 9.245 7.31 ;
      RECT 13.305 6.84 13.475 7.31 ;
      RECT 19.655 6.84 19.825 7.31 ;
      RECT 23.885 6.84 24.055 7.31 ;
      RECT 30.235 6.84 30.405 7.31 ;
      RECT 34.465 6.84 34.635 7.31 ;
      RECT 4.295 6.85 5.6 7.02 ;
      RECT 6.37 6.85 7.675 7.02 ;
      RECT 14.875 6.85 16.18 7.02 ;
      RECT 16.95 6.85 18.255 7.02 ;
      RECT 25.455 6.85 26.76 7.02 ;
      RECT 27.53 6.85 28.835 7.02 ;
      RECT 36.035 6.85 37.34 7.02 ;
      RECT 1.08 6.92 2.725 7.09 ;
      RECT 9.245 6.92 10.89 7.09 ;
      RECT 11.66 6.92 13.305 7.09 ;
      RECT 19.825 6.92 21.47 7.09 ;
      RECT 22.24 6.92 23.885 7.09 ;
      RECT 30.405 6.92 32.05 7.09 ;
      RECT 32.82 6.92 34.465 7.09 ;
      RECT 0.61 7.015 0.78 7.345 ;
      RECT 11.19 7.015 11.36 7.345 ;
      RECT 21.77 7.015 21.94 7.345 ;
      RECT 32.35 7.015 32.52 7.345 ;
      RECT 2.895 7.14 3.845 7.31 ;
      RECT 8.125 7.14 9.075 7.31 ;
      RECT 13.475 7.14 14.425 7.31 ;
      RECT 18.705 7.14 19.655 7.31 ;
      RECT 24.055 7.14 25.005 7.31 ;
      RECT 29.285 7.14 30.235 7.31 ;
      RECT 34.635 7.14 35.585 7.31 ;
      RECT 1.08 7.38 1.41 7.55 ;
      RECT 4.045 7.38 4.375 7.55 ;
      RECT 4.705 7.38 5.6 7.55 ;
      RECT 6.37 7.38 7.265 7.55 ;
      RECT 7.595 7.38 7.925 7.55 ;
      RECT 10.56 7.38 10.89 7.55 ;
      RECT 11.66 7.38 11.99 7.55 ;
      RECT 14.625 7.38 14.955 7.55 ;
      RECT 15.285 7.38 16.18 7.55 ;
      RECT 16.95 7.38 17.845 7.55 ;
      RECT 18.175 7.38 18.505 7.55 ;
      RECT 21.14 7.38 21.47 7.55 ;
      RECT 22.24 7.38 22.57 7.55 ;
      RECT 25.205 7.38 25.535 7.55 ;
      RECT 25.865 7.38 26.76 7.55 ;
      RECT 27.53 7.38 28.425 7.55 ;
      RECT 28.755 7.38 29.085 7.55 ;
      RECT 31.72 7.38 32.05 7.55 ;
      RECT 32.82 7.38 33.15 7.55 ;
      RECT 35.785 7.38 36.115 7.55 ;
      RECT 36.445 7.38 37.34 7.55 ;
      RECT 0.61 7.585 0.78 7.915 ;
      RECT 11.19 7.585 11.36 7.915 ;
      RECT 21.77 7.585 21.94 7.915 ;
      RECT 32.35 7.585 32.52 7.915 ;
      RECT 2.725 7.62 2.895 8.09 ;
      RECT 2.895 7.62 3.845 7.79 ;
      RECT 8.125 7.62 9.075 7.79 ;
      RECT 9.075 7.62 9.245 8.09 ;
      RECT 13.305 7.62 13.475 8.09 ;
      RECT 13.475 7.62 14.425 7.79 ;
      RECT 18.705 7.62 19.655 7.79 ;
      RECT 19.655 7.62 19.825 8.09 ;
      RECT 23.885 7.62 24.055 8.09 ;
      RECT 24.055 7.62 25.005 7.79 ;
      RECT 29.285 7.62 30.235 7.79 ;
      RECT 30.235 7.62 30.405 8.09 ;
      RECT 34.465 7.62 34.635 8.09 ;
      RECT 34.635 7.62 35.585 7.79 ;
      RECT 1.08 7.84 2.725 8.01 ;
      RECT 9.245 7.84 10.89 8.01 ;
      RECT 11.66 7.84 13.305 8.01 ;
      RECT 19.825 7.84 21.47 8.01 ;
      RECT 22.24 7.84 23.885 8.01 ;
      RECT 30.405 7.84 32.05 8.01 ;
      RECT 32.82 7.84 34.465 8.01 ;
      RECT 4.045 7.91 4.295 8.27 ;
      RECT 4.295 7.91 5.6 8.08 ;
      RECT 6.37 7.91 7.675 8.08 ;
      RECT 7.675 7.91 7.925 8.27 ;
      RECT 14.625 7.91 14.875 8.27 ;
      RECT 14.875 7.91 16.18 8.08 ;
      RECT 16.95 7.91 18.255 8.08 ;
      RECT 18.255 7.91 18.505 8.27 ;
      RECT 25.205 7.91 25.455 8.27 ;
      RECT 25.455 7.91 26.76 8.08 ;
      RECT 27.53 7.91 28.835 8.08 ;
      RECT 28.835 7.91 29.085 8.27 ;
      RECT 35.785 7.91 36.035 8.27 ;
      RECT 36.035 7.91 37.34 8.08 ;
      RECT 5.9 7.99 6.07 8.32 ;
      RECT 16.48 7.99 16.65 8.32 ;
      RECT 27.06 7.99 27.23 8.32 ;
      RECT 37.64 7.99 37.81 8.32 ;
      RECT 3.515 8.1 4.045 8.27 ;
      RECT 7.925 8.1 8.455 8.27 ;
      RECT 14.095 8.1 14.625 8.27 ;
      RECT 18.505 8.1 19.035 8.27 ;
      RECT 24.675 8.1 25.205 8.27 ;
      RECT 29.085 8.1 29.615 8.27 ;
      RECT 35.255 8.1 35.785 8.27 ;
      RECT 1.08 8.34 1.41 8.51 ;
      RECT 2.645 8.34 2.975 8.51 ;
      RECT 5.27 8.34 5.6 8.51 ;
      RECT 6.37 8.34 6.7 8.51 ;
      RECT 8.995 8.34 9.325 8.51 ;
      RECT 10.56 8.34 10.89 8.51 ;
      RECT 11.66 8.34 11.99 8.51 ;
      RECT 13.225 8.34 13.555 8.51 ;
      RECT 15.85 8.34 16.18 8.51 ;
      RECT 16.95 8.34 17.28 8.51 ;
      RECT 19.575 8.34 19.905 8.51 ;
      RECT 21.14 8.34 21.47 8.51 ;
      RECT 22.24 8.34 22.57 8.51 ;
      RECT 23.805 8.34 24.135 8.51 ;
      RECT 26.43 8.34 26.76 8.51 ;
      RECT 27.53 8.34 27.86 8.51 ;
      RECT 30.155 8.34 30.485 8.51 ;
      RECT 31.72 8.34 32.05 8.51 ;
      RECT 32.82 8.34 33.15 8.51 ;
      RECT 34.385 8.34 34.715 8.51 ;
      RECT 37.01 8.34 37.34 8.51 ;
      RECT 0.53 8.88 1.625 9.05 ;
      RECT 4.705 8.88 5.385 9.05 ;
      RECT 6.585 8.88 7.265 9.05 ;
      RECT 10.345 8.88 12.205 9.05 ;
      RECT 15.285 8.88 15.965 9.05 ;
      RECT 17.165 8.88 17.845 9.05 ;
      RECT 20.925 8.88 22.785 9.05 ;
      RECT 25.865 8.88 26.545 9.05 ;
      RECT 27.745 8.88 28.425 9.05 ;
      RECT 31.505 8.88 33.365 9.05 ;
      RECT 36.445 8.88 37.125 9.05 ;
      RECT 2.645 9.42 4.375 9.59 ;
      RECT 7.595 9.42 9.325 9.59 ;
      RECT 13.225 9.42 14.955 9.59 ;
      RECT 18.175 9.42 19.905 9.59 ;
      RECT 23.805 9.42 25.535 9.59 ;
      RECT 28.755 9.42 30.485 9.59 ;
      RECT 34.385 9.42 36.115 9.59 ;
      RECT 8.295 10.445 8.965 10.615 ;
      RECT 10.285 10.445 12.265 10.615 ;
      RECT 13.585 10.445 14.255 10.615 ;
      RECT 18.875 10.445 19.545 10.615 ;
      RECT 20.865 10.445 22.845 10.615 ;
      RECT 24.165 10.445 24.835 10.615 ;
      RECT 29.455 10.445 30.125 10.615 ;
      RECT 31.445 10.445 32.6 10.615 ;
      RECT 9.765 10.785 10.095 10.955 ;
      RECT 12.455 10.785 12.785 10.955 ;
      RECT 20.345 10.785 20.675 10.955 ;
      RECT 23.035 10.785 23.365 10.955 ;
      RECT 30.925 10.785 31.255 10.955 ;
      RECT 8.295 11.125 10.955 11.295 ;
      RECT 11.595 11.125 14.255 11.295 ;
      RECT 18.875 11.125 21.535 11.295 ;
      RECT 22.175 11.125 24.835 11.295 ;
      RECT 29.455 11.125 32.115 11.295 ;
      RECT 6.325 11.805 6.995 11.975 ;
      RECT 8.295 11.805 8.965 11.975 ;
      RECT 10.285 11.805 12.265 11.975 ;
      RECT 13.585 11.805 14.255 11.975 ;
      RECT 15.555 11.805 16.225 11.975 ;
      RECT 16.905 11.805 17.575 11.975 ;
      RECT 18.875 11.805 19.545 11.975 ;
      RECT 20.865 11.805 22.845 11.975 ;
      RECT 24.165 11.805 24.835 11.975 ;
      RECT 26.135 11.805 26.805 11.975 ;
      RECT 27.485 11.805 28.155 11.975 ;
      RECT 29.455 11.805 30.125 11.975 ;
      RECT 31.445 11.805 32.6 11.975 ;
      RECT 5.82 12.145 6.15 12.315 ;
      RECT 16.4 12.145 16.73 12.315 ;
      RECT 26.98 12.145 27.31 12.315 ;
      RECT 8.295 12.485 9.845 12.655 ;
      RECT 9.845 12.485 10.015 13.335 ;
      RECT 12.535 12.485 12.705 13.335 ;
      RECT 12.705 12.485 14.255 12.655 ;
      RECT 18.875 12.485 20.425 12.655 ;
      RECT 20.425 12.485 20.595 13.335 ;
      RECT 23.115 12.485 23.285 13.335 ;
      RECT 23.285 12.485 24.835 12.655 ;
      RECT 29.455 12.485 31.005 12.655 ;
      RECT 31.005 12.485 31.175 13.335 ;
      RECT 6.325 13.165 7.345 13.335 ;
      RECT 8.295 13.165 8.965 13.335 ;
      RECT 10.015 13.165 10.955 13.335 ;
      RECT 11.595 13.165 12.535 13.335 ;
      RECT 13.585 13.165 14.255 13.335 ;
      RECT 15.205 13.165 16.225 13.335 ;
      RECT 16.905 13.165 17.925 13.335 ;
      RECT 18.875 13.165 19.545 13.335 ;
      RECT 20.595 13.165 21.535 13.335 ;
      RECT 22.175 13.165 23.115 13.335 ;
      RECT 24.165 13.165 24.835 13.335 ;
      RECT 25.785 13.165 26.805 13.335 ;
      RECT 27.485 13.165 28.505 13.335 ;
      RECT 29.455 13.165 30.125 13.335 ;
      RECT 31.175 13.165 32.115 13.335 ;
      RECT 9.765 13.505 10.095 13.675 ;
      RECT 12.455 13.505 12.785 13.675 ;
      RECT 20.345 13.505 20.675 13.675 ;
      RECT 23.035 13.505 23.365 13.675 ;
      RECT 30.925 13.505 31.255 13.675 ;
      RECT 5.82 13.925 6.15 14.095 ;
      RECT 16.4 13.925 16.73 14.095 ;
      RECT 26.98 13.925 27.31 14.095 ;
      RECT 9.765 14.065 9.845 14.235 ;
      RECT 9.845 14.065 10.015 15.135 ;
      RECT 10.015 14.065 10.095 14.235 ;
      RECT 12.455 14.065 12.535 14.235 ;
      RECT 12.535 14.065 12.705 15.135 ;
      RECT 12.705 14.065 12.785 14.235 ;
      RECT 20.345 14.065 20.425 14.235 ;
      RECT 20.425 14.065 20.595 15.135 ;
      RECT 20.595 14.065 20.675 14.235 ;
      RECT 23.035 14.065 23.115 14.235 ;
      RECT 23.115 14.065 23.285 15.135 ;
      RECT 23.285 14.065 23.365 14.235 ;
      RECT 30.925 14.065 31.005 14.235 ;
      RECT 31.005 14.065 31.175 15.135 ;
      RECT 31.175 14.065 31.255 14.235 ;
      RECT 6.325 14.405 8.965 14.575 ;
      RECT 13.585 14.405 16.225 14.575 ;
      RECT 16.905 14.405 19.545 14.575 ;
      RECT 24.165 14.405 26.805 14.575 ;
      RECT 27.485 14.405 30.125 14.575 ;
      RECT 8.295 14.965 9.845 15.135 ;
      RECT 10.015 14.965 10.955 15.135 ;
      RECT 11.595 14.965 12.535 15.135 ;
      RECT 12.705 14.965 14.255 15.135 ;
      RECT 18.875 14.965 20.425 15.135 ;
      RECT 20.595 14.965 21.535 15.135 ;
      RECT 22.175 14.965 23.115 15.135 ;
      RECT 23.285 14.965 24.835 15.135 ;
      RECT 29.455 14.965 31.005 15.135 ;
      RECT 31.175 14.965 32.115 15.135 ;
      RECT 5.82 15.305 6.15 15.475 ;
      RECT 16.4 15.305 16.73 15.475 ;
      RECT 26.98 15.305 27.31 15.475 ;
      RECT 8.295 15.645 8.965 15.815 ;
      RECT 10.285 15.645 12.265 15.815 ;
      RECT 13.585 15.645 14.255 15.815 ;
      RECT 18.875 15.645 19.545 15.815 ;
      RECT 20.865 15.645 22.845 15.815 ;
      RECT 24.165 15.645 24.835 15.815 ;
      RECT 29.455 15.645 30.125 15.815 ;
      RECT 31.445 15.645 32.6 15.815 ;
      RECT 7.82 15.985 8.15 16.155 ;
      RECT 14.4 15.985 14.73 16.155 ;
      RECT 18.4 15.985 18.73 16.155 ;
      RECT 24.98 15.985 25.31 16.155 ;
      RECT 28.98 15.985 29.31 16.155 ;
      RECT 8.295 16.325 10.955 16.495 ;
      RECT 11.595 16.325 14.255 16.495 ;
      RECT 18.875 16.325 21.535 16.495 ;
      RECT 22.175 16.325 24.835 16.495 ;
      RECT 29.455 16.325 32.115 16.495 ;
      RECT 0.335 16.905 38.085 17.075 ;
    LAYER met1 ;
      RECT 0.135 0.135 0.365 17.105 ;
      RECT 0.365 0.135 38.055 0.365 ;
      RECT 38.055 0.135 38.285 17.105 ;
      RECT 6.42 0.505 6.65 4.81 ;
      RECT 7.065 0.505 7.295 13.395 ;
      RECT 7.645 0.505 7.875 10.275 ;
      RECT 9.045 0.505 9.275 10.275 ;
      RECT 10.61 0.505 10.84 4.81 ;
      RECT 11.71 0.505 11.94 4.81 ;
      RECT 13.275 0.505 13.505 10.275 ;
      RECT 14.675 0.505 14.905 10.275 ;
      RECT 15.255 0.505 15.485 13.395 ;
      RECT 15.9 0.505 16.13 4.81 ;
      RECT 17 0.505 17.23 4.81 ;
      RECT 17.645 0.505 17.875 13.395 ;
      RECT 18.225 0.505 18.455 10.275 ;
      RECT 19.625 0.505 19.855 10.275 ;
      RECT 21.19 0.505 21.42 4.81 ;
      RECT 22.29 0.505 22.52 4.81 ;
      RECT 23.855 0.505 24.085 10.275 ;
      RECT 25.255 0.505 25.485 10.275 ;
      RECT 25.835 0.505 26.065 13.395 ;
      RECT 26.48 0.505 26.71 4.81 ;
      RECT 27.58 0.505 27.81 4.81 ;
      RECT 28.225 0.505 28.455 13.395 ;
      RECT 28.805 0.505 29.035 10.275 ;
      RECT 30.205 0.505 30.435 10.275 ;
      RECT 31.77 0.505 32 4.81 ;
      RECT 3.18 0.565 3.5 0.825 ;
      RECT 34.92 0.565 35.24 0.825 ;
      RECT 1.13 2.005 1.36 10.045 ;
      RECT 2.695 2.005 2.925 10.045 ;
      RECT 4.095 2.005 4.325 10.045 ;
      RECT 4.675 2.005 4.905 10.045 ;
      RECT 5.32 2.005 5.55 10.045 ;
      RECT 32.87 2.005 33.1 10.045 ;
      RECT 34.435 2.005 34.665 10.045 ;
      RECT 35.835 2.005 36.065 10.045 ;
      RECT 36.415 2.005 36.645 10.045 ;
      RECT 37.06 2.005 37.29 10.045 ;
      RECT 2.68 2.385 2.695 2.705 ;
      RECT 2.925 2.385 2.94 2.705 ;
      RECT 4.08 2.385 4.095 2.705 ;
      RECT 4.325 2.385 4.34 2.705 ;
      RECT 7.63 2.385 7.645 2.705 ;
      RECT 7.875 2.385 7.89 2.705 ;
      RECT 9.03 2.385 9.045 2.705 ;
      RECT 9.275 2.385 9.29 2.705 ;
      RECT 13.26 2.385 13.275 2.705 ;
      RECT 13.505 2.385 13.52 2.705 ;
      RECT 14.66 2.385 14.675 2.705 ;
      RECT 14.905 2.385 14.92 2.705 ;
      RECT 18.21 2.385 18.225 2.705 ;
      RECT 18.455 2.385 18.47 2.705 ;
      RECT 19.61 2.385 19.625 2.705 ;
      RECT 19.855 2.385 19.87 2.705 ;
      RECT 23.84 2.385 23.855 2.705 ;
      RECT 24.085 2.385 24.1 2.705 ;
      RECT 25.24 2.385 25.255 2.705 ;
      RECT 25.485 2.385 25.5 2.705 ;
      RECT 28.79 2.385 28.805 2.705 ;
      RECT 29.035 2.385 29.05 2.705 ;
      RECT 30.19 2.385 30.205 2.705 ;
      RECT 30.435 2.385 30.45 2.705 ;
      RECT 34.42 2.385 34.435 2.705 ;
      RECT 34.665 2.385 34.68 2.705 ;
      RECT 35.82 2.385 35.835 2.705 ;
      RECT 36.065 2.385 36.08 2.705 ;
      RECT 4.66 2.925 4.675 3.245 ;
      RECT 4.905 2.925 4.92 3.245 ;
      RECT 7.05 2.925 7.065 3.245 ;
      RECT 7.295 2.925 7.31 3.245 ;
      RECT 15.24 2.925 15.255 3.245 ;
      RECT 15.485 2.925 15.5 3.245 ;
      RECT 17.63 2.925 17.645 3.245 ;
      RECT 17.875 2.925 17.89 3.245 ;
      RECT 25.82 2.925 25.835 3.245 ;
      RECT 26.065 2.925 26.08 3.245 ;
      RECT 28.21 2.925 28.225 3.245 ;
      RECT 28.455 2.925 28.47 3.245 ;
      RECT 36.4 2.925 36.415 3.245 ;
      RECT 36.645 2.925 36.66 3.245 ;
      RECT 0.09 2.955 0.135 3.215 ;
      RECT 0.365 2.955 0.855 3.215 ;
      RECT 11.115 2.955 11.435 3.215 ;
      RECT 21.695 2.955 22.015 3.215 ;
      RECT 32.275 2.955 32.595 3.215 ;
      RECT 37.725 2.955 38.055 3.215 ;
      RECT 38.285 2.955 38.33 3.215 ;
      RECT 0.55 3.75 0.84 4.07 ;
      RECT 11.13 3.75 11.42 4.07 ;
      RECT 21.71 3.75 22 4.07 ;
      RECT 32.29 3.75 32.58 4.07 ;
      RECT 4.63 3.78 4.675 4.04 ;
      RECT 4.905 3.78 4.95 4.04 ;
      RECT 7.02 3.78 7.065 4.04 ;
      RECT 7.295 3.78 7.34 4.04 ;
      RECT 15.21 3.78 15.255 4.04 ;
      RECT 15.485 3.78 15.53 4.04 ;
      RECT 17.6 3.78 17.645 4.04 ;
      RECT 17.875 3.78 17.92 4.04 ;
      RECT 25.79 3.78 25.835 4.04 ;
      RECT 26.065 3.78 26.11 4.04 ;
      RECT 28.18 3.78 28.225 4.04 ;
      RECT 28.455 3.78 28.5 4.04 ;
      RECT 36.37 3.78 36.415 4.04 ;
      RECT 36.645 3.78 36.69 4.04 ;
      RECT 5.84 4.155 6.13 4.475 ;
      RECT 16.42 4.155 16.71 4.475 ;
      RECT 27 4.155 27.29 4.475 ;
      RECT 37.58 4.155 37.87 4.475 ;
      RECT 4.63 4.185 4.675 4.445 ;
      RECT 4.905 4.185 4.95 4.445 ;
      RECT 7.02 4.185 7.065 4.445 ;
      RECT 7.295 4.185 7.34 4.445 ;
      RECT 15.21 4.185 15.255 4.445 ;
      RECT 15.485 4.185 15.53 4.445 ;
      RECT 17.6 4.185 17.645 4.445 ;
      RECT 17.875 4.185 17.92 4.445 ;
      RECT 25.79 4.185 25.835 4.445 ;
      RECT 26.065 4.185 26.11 4.445 ;
      RECT 28.18 4.185 28.225 4.445 ;
      RECT 28.455 4.185 28.5 4.445 ;
      RECT 36.37 4.185 36.415 4.445 ;
      RECT 36.645 4.185 36.69 4.445 ;
      RECT 1.36 4.585 2.695 7.465 ;
      RECT 4.905 4.585 5.32 7.465 ;
      RECT 33.1 4.585 34.435 7.465 ;
      RECT 36.645 4.585 37.06 7.465 ;
      RECT 5.84 4.695 6.13 5.015 ;
      RECT 16.42 4.695 16.71 5.015 ;
      RECT 27 4.695 27.29 5.015 ;
      RECT 37.58 4.695 37.87 5.015 ;
      RECT 0.55 5.1 0.84 5.42 ;
      RECT 11.13 5.1 11.42 5.42 ;
      RECT 21.71 5.1 22 5.42 ;
      RECT 32.29 5.1 32.58 5.42 ;
      RECT 6.42 5.32 6.65 14.635 ;
      RECT 10.61 5.32 10.84 11.355 ;
      RECT 11.71 5.32 11.94 11.355 ;
      RECT 15.9 5.32 16.13 14.635 ;
      RECT 17 5.32 17.23 14.635 ;
      RECT 21.19 5.32 21.42 11.355 ;
      RECT 22.29 5.32 22.52 11.355 ;
      RECT 26.48 5.32 26.71 14.635 ;
      RECT 27.58 5.32 27.81 14.635 ;
      RECT 31.77 5.32 32 11.355 ;
      RECT 0.55 5.67 0.84 5.99 ;
      RECT 11.13 5.67 11.42 5.99 ;
      RECT 21.71 5.67 22 5.99 ;
      RECT 32.29 5.67 32.58 5.99 ;
      RECT 5.84 6.075 6.13 6.395 ;
      RECT 16.42 6.075 16.71 6.395 ;
      RECT 27 6.075 27.29 6.395 ;
      RECT 37.58 6.075 37.87 6.395 ;
      RECT 5.84 6.615 6.13 6.935 ;
      RECT 16.42 6.615 16.71 6.935 ;
      RECT 27 6.615 27.29 6.935 ;
      RECT 37.58 6.615 37.87 6.935 ;
      RECT 0.55 7.02 0.84 7.34 ;
      RECT 11.13 7.02 11.42 7.34 ;
      RECT 21.71 7.02 22 7.34 ;
      RECT 32.29 7.02 32.58 7.34 ;
      RECT 0.55 7.59 0.84 7.91 ;
      RECT 11.13 7.59 11.42 7.91 ;
      RECT 21.71 7.59 22 7.91 ;
      RECT 32.29 7.59 32.58 7.91 ;
      RECT 4.63 7.62 4.675 7.88 ;
      RECT 4.905 7.62 4.95 7.88 ;
      RECT 7.02 7.62 7.065 7.88 ;
      RECT 7.295 7.62 7.34 7.88 ;
      RECT 15.21 7.62 15.255 7.88 ;
      RECT 15.485 7.62 15.53 7.88 ;
      RECT 17.6 7.62 17.645 7.88 ;
      RECT 17.875 7.62 17.92 7.88 ;
      RECT 25.79 7.62 25.835 7.88 ;
      RECT 26.065 7.62 26.11 7.88 ;
      RECT 28.18 7.62 28.225 7.88 ;
      RECT 28.455 7.62 28.5 7.88 ;
      RECT 36.37 7.62 36.415 7.88 ;
      RECT 36.645 7.62 36.69 7.88 ;
      RECT 5.84 7.995 6.13 8.315 ;
      RECT 16.42 7.995 16.71 8.315 ;
      RECT 27 7.995 27.29 8.315 ;
      RECT 37.58 7.995 37.87 8.315 ;
      RECT 4.63 8.025 4.675 8.285 ;
      RECT 4.905 8.025 4.95 8.285 ;
      RECT 7.02 8.025 7.065 8.285 ;
      RECT 7.295 8.025 7.34 8.285 ;
      RECT 15.21 8.025 15.255 8.285 ;
      RECT 15.485 8.025 15.53 8.285 ;
      RECT 17.6 8.025 17.645 8.285 ;
      RECT 17.875 8.025 17.92 8.285 ;
      RECT 25.79 8.025 25.835 8.285 ;
      RECT 26.065 8.025 26.11 8.285 ;
      RECT 28.18 8.025 28.225 8.285 ;
      RECT 28.455 8.025 28.5 8.285 ;
      RECT 36.37 8.025 36.415 8.285 ;
      RECT 36.645 8.025 36.69 8.285 ;
      RECT 4.66 8.805 4.675 9.125 ;
      RECT 4.905 8.805 4.92 9.125 ;
      RECT 7.05 8.805 7.065 9.125 ;
      RECT 7.295 8.805 7.31 9.125 ;
      RECT 15.24 8.805 15.255 9.125 ;
      RECT 15.485 8.805 15.5 9.125 ;
      RECT 17.63 8.805 17.645 9.125 ;
      RECT 17.875 8.805 17.89 9.125 ;
      RECT 25.82 8.805 25.835 9.125 ;
      RECT 26.065 8.805 26.08 9.125 ;
      RECT 28.21 8.805 28.225 9.125 ;
      RECT 28.455 8.805 28.47 9.125 ;
      RECT 36.4 8.805 36.415 9.125 ;
      RECT 36.645 8.805 36.66 9.125 ;
      RECT 0.09 8.835 0.135 9.095 ;
      RECT 0.365 8.835 0.855 9.095 ;
      RECT 11.115 8.835 11.435 9.095 ;
      RECT 21.695 8.835 22.015 9.095 ;
      RECT 32.275 8.835 32.595 9.095 ;
      RECT 37.725 8.835 38.055 9.095 ;
      RECT 38.285 8.835 38.33 9.095 ;
      RECT 2.68 9.345 2.695 9.665 ;
      RECT 2.925 9.345 2.94 9.665 ;
      RECT 4.08 9.345 4.095 9.665 ;
      RECT 4.325 9.345 4.34 9.665 ;
      RECT 7.63 9.345 7.645 9.665 ;
      RECT 7.875 9.345 7.89 9.665 ;
      RECT 9.03 9.345 9.045 9.665 ;
      RECT 9.275 9.345 9.29 9.665 ;
      RECT 13.26 9.345 13.275 9.665 ;
      RECT 13.505 9.345 13.52 9.665 ;
      RECT 14.66 9.345 14.675 9.665 ;
      RECT 14.905 9.345 14.92 9.665 ;
      RECT 18.21 9.345 18.225 9.665 ;
      RECT 18.455 9.345 18.47 9.665 ;
      RECT 19.61 9.345 19.625 9.665 ;
      RECT 19.855 9.345 19.87 9.665 ;
      RECT 23.84 9.345 23.855 9.665 ;
      RECT 24.085 9.345 24.1 9.665 ;
      RECT 25.24 9.345 25.255 9.665 ;
      RECT 25.485 9.345 25.5 9.665 ;
      RECT 28.79 9.345 28.805 9.665 ;
      RECT 29.035 9.345 29.05 9.665 ;
      RECT 30.19 9.345 30.205 9.665 ;
      RECT 30.435 9.345 30.45 9.665 ;
      RECT 34.42 9.345 34.435 9.665 ;
      RECT 34.665 9.345 34.68 9.665 ;
      RECT 35.82 9.345 35.835 9.665 ;
      RECT 36.065 9.345 36.08 9.665 ;
      RECT 7.875 10.045 8.515 10.275 ;
      RECT 8.515 10.045 8.745 15.875 ;
      RECT 8.745 10.045 9.045 10.275 ;
      RECT 13.505 10.045 13.805 10.275 ;
      RECT 13.805 10.045 14.035 15.875 ;
      RECT 14.035 10.045 14.675 10.275 ;
      RECT 18.455 10.045 19.095 10.275 ;
      RECT 19.095 10.045 19.325 15.875 ;
      RECT 19.325 10.045 19.625 10.275 ;
      RECT 24.085 10.045 24.385 10.275 ;
      RECT 24.385 10.045 24.615 15.875 ;
      RECT 24.615 10.045 25.255 10.275 ;
      RECT 29.035 10.045 29.675 10.275 ;
      RECT 29.675 10.045 29.905 15.875 ;
      RECT 29.905 10.045 30.205 10.275 ;
      RECT 11.16 10.385 11.39 15.875 ;
      RECT 21.74 10.385 21.97 15.875 ;
      RECT 32.32 10.385 32.55 15.875 ;
      RECT 9.815 10.725 10.045 12.715 ;
      RECT 12.505 10.725 12.735 12.715 ;
      RECT 20.395 10.725 20.625 12.715 ;
      RECT 23.085 10.725 23.315 12.715 ;
      RECT 30.975 10.725 31.205 12.715 ;
      RECT 7.02 10.74 7.065 11 ;
      RECT 7.295 10.74 7.34 11 ;
      RECT 11.115 10.74 11.16 11 ;
      RECT 11.39 10.74 11.435 11 ;
      RECT 15.21 10.74 15.255 11 ;
      RECT 15.485 10.74 15.53 11 ;
      RECT 17.6 10.74 17.645 11 ;
      RECT 17.875 10.74 17.92 11 ;
      RECT 21.695 10.74 21.74 11 ;
      RECT 21.97 10.74 22.015 11 ;
      RECT 25.79 10.74 25.835 11 ;
      RECT 26.065 10.74 26.11 11 ;
      RECT 28.18 10.74 28.225 11 ;
      RECT 28.455 10.74 28.5 11 ;
      RECT 32.275 10.74 32.32 11 ;
      RECT 32.55 10.74 32.595 11 ;
      RECT 5.87 12.085 6.1 15.535 ;
      RECT 16.45 12.085 16.68 15.535 ;
      RECT 27.03 12.085 27.26 15.535 ;
      RECT 5.855 13.26 5.87 13.58 ;
      RECT 6.1 13.26 6.115 13.58 ;
      RECT 16.435 13.26 16.45 13.58 ;
      RECT 16.68 13.26 16.695 13.58 ;
      RECT 27.015 13.26 27.03 13.58 ;
      RECT 27.26 13.26 27.275 13.58 ;
      RECT 9.815 13.445 10.045 16.555 ;
      RECT 12.505 13.445 12.735 16.555 ;
      RECT 20.395 13.445 20.625 16.555 ;
      RECT 23.085 13.445 23.315 16.555 ;
      RECT 30.975 13.445 31.205 16.555 ;
      RECT 0.365 16.875 38.055 17.105 ;
    LAYER met2 ;
      RECT 0.52 0.565 38.42 0.825 ;
      RECT 0 2.415 0.077 2.675 ;
      RECT 0.617 2.415 38.42 2.675 ;
      RECT 0 2.955 0.077 3.215 ;
      RECT 0.617 2.955 38.42 3.215 ;
      RECT 0 3.78 38.42 4.04 ;
      RECT 0 4.185 38.42 4.445 ;
      RECT 0.52 4.725 38.42 4.985 ;
      RECT 0.52 5.13 38.42 5.39 ;
      RECT 0.52 5.7 38.42 5.96 ;
      RECT 0.52 6.105 38.42 6.365 ;
      RECT 0.52 6.645 38.42 6.905 ;
      RECT 0.52 7.05 38.42 7.31 ;
      RECT 0 7.62 38.42 7.88 ;
      RECT 0 8.025 38.42 8.285 ;
      RECT 0 8.835 38.42 9.095 ;
      RECT 0 9.375 38.42 9.635 ;
      RECT 7.02 10.74 15.53 11 ;
      RECT 17.6 10.74 26.11 11 ;
      RECT 28.18 10.74 32.595 11 ;
      RECT 5.855 13.26 6.115 13.29 ;
      RECT 16.435 13.26 16.695 13.29 ;
      RECT 27.015 13.26 27.275 13.29 ;
      RECT 0.52 13.29 38.42 13.55 ;
      RECT 5.855 13.55 6.115 13.58 ;
      RECT 16.435 13.55 16.695 13.58 ;
      RECT 27.015 13.55 27.275 13.58 ;
  END
END array_3x5_5t

END LIBRARY
