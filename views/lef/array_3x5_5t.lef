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
  SIZE 44.72 BY 17.64 ;
  SYMMETRY X Y ;
  PIN BL[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.32 5.07 7.55 5.3 ;
    END
  END BL[0]
  PIN BL[1]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 18.6 5.07 18.83 5.3 ;
    END
  END BL[1]
  PIN BL[2]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 19.7 5.07 19.93 5.3 ;
    END
  END BL[2]
  PIN BL[3]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 30.98 5.07 31.21 5.3 ;
    END
  END BL[3]
  PIN BL[4]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 32.08 5.07 32.31 5.3 ;
    END
  END BL[4]
  PIN BLB[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 12.41 5.07 12.64 5.3 ;
    END
  END BLB[0]
  PIN BLB[1]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 13.51 5.07 13.74 5.3 ;
    END
  END BLB[1]
  PIN BLB[2]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 24.79 5.07 25.02 5.3 ;
    END
  END BLB[2]
  PIN BLB[3]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 25.89 5.07 26.12 5.3 ;
    END
  END BLB[3]
  PIN BLB[4]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 37.17 5.07 37.4 5.3 ;
    END
  END BLB[4]
  PIN RWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 4.805 0.38 5.065 ;
    END
  END RWL[0]
  PIN RWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 6.345 0.38 6.605 ;
    END
  END RWL[1]
  PIN RWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 6.885 0.38 7.145 ;
    END
  END RWL[2]
  PIN WWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 5.25 0.38 5.51 ;
    END
  END WWL[0]
  PIN WWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 5.9 0.38 6.16 ;
    END
  END WWL[1]
  PIN WWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 7.33 0.38 7.59 ;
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
        RECT 0.12 13.69 0.38 13.95 ;
    END
  END WE
  PIN DIN[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 9.22 16.355 9.45 16.585 ;
    END
  END DIN[0]
  PIN DIN[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 16.7 16.355 16.93 16.585 ;
    END
  END DIN[1]
  PIN DIN[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 21.6 16.355 21.83 16.585 ;
    END
  END DIN[2]
  PIN DIN[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 29.08 16.355 29.31 16.585 ;
    END
  END DIN[3]
  PIN DIN[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 33.98 16.355 34.21 16.585 ;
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
      RECT 0.165 0.165 0.335 17.475 ;
      RECT 0.335 0.165 44.385 0.335 ;
      RECT 44.385 0.165 44.555 17.475 ;
      RECT 3.625 0.61 3.955 0.78 ;
      RECT 40.765 0.61 41.095 0.78 ;
      RECT 8.455 0.915 11.505 1.085 ;
      RECT 14.645 0.915 17.695 1.085 ;
      RECT 20.835 0.915 23.885 1.085 ;
      RECT 27.025 0.915 30.075 1.085 ;
      RECT 33.215 0.915 36.265 1.085 ;
      RECT 7.27 1.345 11.505 1.515 ;
      RECT 14.645 1.345 18.88 1.515 ;
      RECT 19.65 1.345 23.885 1.515 ;
      RECT 27.025 1.345 31.26 1.515 ;
      RECT 32.03 1.345 36.265 1.515 ;
      RECT 8.455 1.775 11.505 1.945 ;
      RECT 14.645 1.775 17.695 1.945 ;
      RECT 20.835 1.775 23.885 1.945 ;
      RECT 27.025 1.775 30.075 1.945 ;
      RECT 33.215 1.775 36.265 1.945 ;
      RECT 3.095 2.46 5.275 2.63 ;
      RECT 8.495 2.46 10.675 2.63 ;
      RECT 15.475 2.46 17.655 2.63 ;
      RECT 20.875 2.46 23.055 2.63 ;
      RECT 27.855 2.46 30.035 2.63 ;
      RECT 33.255 2.46 35.435 2.63 ;
      RECT 40.235 2.46 42.415 2.63 ;
      RECT 0.53 3 1.625 3.17 ;
      RECT 5.605 3 6.285 3.17 ;
      RECT 7.485 3 8.165 3.17 ;
      RECT 12.145 3 14.005 3.17 ;
      RECT 17.985 3 18.665 3.17 ;
      RECT 19.865 3 20.545 3.17 ;
      RECT 24.525 3 26.385 3.17 ;
      RECT 30.365 3 31.045 3.17 ;
      RECT 32.245 3 32.925 3.17 ;
      RECT 36.905 3 38.765 3.17 ;
      RECT 42.745 3 43.425 3.17 ;
      RECT 1.08 3.54 1.41 3.71 ;
      RECT 4.945 3.54 5.275 3.71 ;
      RECT 5.605 3.54 6.5 3.71 ;
      RECT 7.27 3.54 8.165 3.71 ;
      RECT 8.495 3.54 8.825 3.71 ;
      RECT 12.36 3.54 12.69 3.71 ;
      RECT 13.46 3.54 13.79 3.71 ;
      RECT 17.325 3.54 17.655 3.71 ;
      RECT 17.985 3.54 18.88 3.71 ;
      RECT 19.65 3.54 20.545 3.71 ;
      RECT 20.875 3.54 21.205 3.71 ;
      RECT 24.74 3.54 25.07 3.71 ;
      RECT 25.84 3.54 26.17 3.71 ;
      RECT 29.705 3.54 30.035 3.71 ;
      RECT 30.365 3.54 31.26 3.71 ;
      RECT 32.03 3.54 32.925 3.71 ;
      RECT 33.255 3.54 33.585 3.71 ;
      RECT 37.12 3.54 37.45 3.71 ;
      RECT 38.22 3.54 38.55 3.71 ;
      RECT 42.085 3.54 42.415 3.71 ;
      RECT 42.745 3.54 43.64 3.71 ;
      RECT 0.61 3.785 0.78 4.115 ;
      RECT 12.99 3.785 13.16 4.115 ;
      RECT 25.37 3.785 25.54 4.115 ;
      RECT 37.75 3.785 37.92 4.115 ;
      RECT 3.175 3.81 3.345 4.33 ;
      RECT 3.345 3.81 4.745 3.98 ;
      RECT 9.025 3.81 10.425 3.98 ;
      RECT 10.425 3.81 10.595 4.33 ;
      RECT 15.555 3.81 15.725 4.33 ;
      RECT 15.725 3.81 17.125 3.98 ;
      RECT 21.405 3.81 22.805 3.98 ;
      RECT 22.805 3.81 22.975 4.33 ;
      RECT 27.935 3.81 28.105 4.33 ;
      RECT 28.105 3.81 29.505 3.98 ;
      RECT 33.785 3.81 35.185 3.98 ;
      RECT 35.185 3.81 35.355 4.33 ;
      RECT 40.315 3.81 40.485 4.33 ;
      RECT 40.485 3.81 41.885 3.98 ;
      RECT 1.08 4.08 3.175 4.25 ;
      RECT 10.595 4.08 12.69 4.25 ;
      RECT 13.46 4.08 15.555 4.25 ;
      RECT 22.975 4.08 25.07 4.25 ;
      RECT 25.84 4.08 27.935 4.25 ;
      RECT 35.355 4.08 37.45 4.25 ;
      RECT 38.22 4.08 40.315 4.25 ;
      RECT 4.945 4.1 5.195 4.51 ;
      RECT 5.195 4.1 6.5 4.27 ;
      RECT 7.27 4.1 8.575 4.27 ;
      RECT 8.575 4.1 8.825 4.51 ;
      RECT 17.325 4.1 17.575 4.51 ;
      RECT 17.575 4.1 18.88 4.27 ;
      RECT 19.65 4.1 20.955 4.27 ;
      RECT 20.955 4.1 21.205 4.51 ;
      RECT 29.705 4.1 29.955 4.51 ;
      RECT 29.955 4.1 31.26 4.27 ;
      RECT 32.03 4.1 33.335 4.27 ;
      RECT 33.335 4.1 33.585 4.51 ;
      RECT 42.085 4.1 42.335 4.51 ;
      RECT 42.335 4.1 43.64 4.27 ;
      RECT 6.8 4.23 6.97 4.56 ;
      RECT 19.18 4.23 19.35 4.56 ;
      RECT 31.56 4.23 31.73 4.56 ;
      RECT 43.94 4.23 44.11 4.56 ;
      RECT 4.415 4.34 4.945 4.51 ;
      RECT 8.825 4.34 9.355 4.51 ;
      RECT 16.795 4.34 17.325 4.51 ;
      RECT 21.205 4.34 21.735 4.51 ;
      RECT 29.175 4.34 29.705 4.51 ;
      RECT 33.585 4.34 34.115 4.51 ;
      RECT 41.555 4.34 42.085 4.51 ;
      RECT 1.08 4.58 1.41 4.75 ;
      RECT 3.095 4.58 3.425 4.75 ;
      RECT 6.17 4.58 6.5 4.75 ;
      RECT 7.27 4.58 7.6 4.75 ;
      RECT 10.345 4.58 10.675 4.75 ;
      RECT 12.36 4.58 12.69 4.75 ;
      RECT 13.46 4.58 13.79 4.75 ;
      RECT 15.475 4.58 15.805 4.75 ;
      RECT 18.55 4.58 18.88 4.75 ;
      RECT 19.65 4.58 19.98 4.75 ;
      RECT 22.725 4.58 23.055 4.75 ;
      RECT 24.74 4.58 25.07 4.75 ;
      RECT 25.84 4.58 26.17 4.75 ;
      RECT 27.855 4.58 28.185 4.75 ;
      RECT 30.93 4.58 31.26 4.75 ;
      RECT 32.03 4.58 32.36 4.75 ;
      RECT 35.105 4.58 35.435 4.75 ;
      RECT 37.12 4.58 37.45 4.75 ;
      RECT 38.22 4.58 38.55 4.75 ;
      RECT 40.235 4.58 40.565 4.75 ;
      RECT 43.31 4.58 43.64 4.75 ;
      RECT 6.8 4.77 6.97 5.1 ;
      RECT 19.18 4.77 19.35 5.1 ;
      RECT 31.56 4.77 31.73 5.1 ;
      RECT 43.94 4.77 44.11 5.1 ;
      RECT 4.415 4.82 4.945 4.99 ;
      RECT 4.945 4.82 5.195 5.23 ;
      RECT 8.575 4.82 8.825 5.23 ;
      RECT 8.825 4.82 9.355 4.99 ;
      RECT 16.795 4.82 17.325 4.99 ;
      RECT 17.325 4.82 17.575 5.23 ;
      RECT 20.955 4.82 21.205 5.23 ;
      RECT 21.205 4.82 21.735 4.99 ;
      RECT 29.175 4.82 29.705 4.99 ;
      RECT 29.705 4.82 29.955 5.23 ;
      RECT 33.335 4.82 33.585 5.23 ;
      RECT 33.585 4.82 34.115 4.99 ;
      RECT 41.555 4.82 42.085 4.99 ;
      RECT 42.085 4.82 42.335 5.23 ;
      RECT 3.175 5 3.345 5.52 ;
      RECT 10.425 5 10.595 5.52 ;
      RECT 15.555 5 15.725 5.52 ;
      RECT 22.805 5 22.975 5.52 ;
      RECT 27.935 5 28.105 5.52 ;
      RECT 35.185 5 35.355 5.52 ;
      RECT 40.315 5 40.485 5.52 ;
      RECT 5.195 5.06 6.5 5.23 ;
      RECT 7.27 5.06 8.575 5.23 ;
      RECT 17.575 5.06 18.88 5.23 ;
      RECT 19.65 5.06 20.955 5.23 ;
      RECT 29.955 5.06 31.26 5.23 ;
      RECT 32.03 5.06 33.335 5.23 ;
      RECT 42.335 5.06 43.64 5.23 ;
      RECT 1.08 5.08 3.175 5.25 ;
      RECT 10.595 5.08 12.69 5.25 ;
      RECT 13.46 5.08 15.555 5.25 ;
      RECT 22.975 5.08 25.07 5.25 ;
      RECT 25.84 5.08 27.935 5.25 ;
      RECT 35.355 5.08 37.45 5.25 ;
      RECT 38.22 5.08 40.315 5.25 ;
      RECT 0.61 5.215 0.78 5.545 ;
      RECT 12.99 5.215 13.16 5.545 ;
      RECT 25.37 5.215 25.54 5.545 ;
      RECT 37.75 5.215 37.92 5.545 ;
      RECT 3.345 5.35 4.745 5.52 ;
      RECT 9.025 5.35 10.425 5.52 ;
      RECT 15.725 5.35 17.125 5.52 ;
      RECT 21.405 5.35 22.805 5.52 ;
      RECT 28.105 5.35 29.505 5.52 ;
      RECT 33.785 5.35 35.185 5.52 ;
      RECT 40.485 5.35 41.885 5.52 ;
      RECT 1.08 5.62 1.41 5.79 ;
      RECT 4.945 5.62 5.275 5.79 ;
      RECT 5.605 5.62 6.5 5.79 ;
      RECT 7.27 5.62 8.165 5.79 ;
      RECT 8.495 5.62 8.825 5.79 ;
      RECT 12.36 5.62 12.69 5.79 ;
      RECT 13.46 5.62 13.79 5.79 ;
      RECT 17.325 5.62 17.655 5.79 ;
      RECT 17.985 5.62 18.88 5.79 ;
      RECT 19.65 5.62 20.545 5.79 ;
      RECT 20.875 5.62 21.205 5.79 ;
      RECT 24.74 5.62 25.07 5.79 ;
      RECT 25.84 5.62 26.17 5.79 ;
      RECT 29.705 5.62 30.035 5.79 ;
      RECT 30.365 5.62 31.26 5.79 ;
      RECT 32.03 5.62 32.925 5.79 ;
      RECT 33.255 5.62 33.585 5.79 ;
      RECT 37.12 5.62 37.45 5.79 ;
      RECT 38.22 5.62 38.55 5.79 ;
      RECT 42.085 5.62 42.415 5.79 ;
      RECT 42.745 5.62 43.64 5.79 ;
      RECT 0.61 5.865 0.78 6.195 ;
      RECT 12.99 5.865 13.16 6.195 ;
      RECT 25.37 5.865 25.54 6.195 ;
      RECT 37.75 5.865 37.92 6.195 ;
      RECT 3.175 5.89 3.345 6.41 ;
      RECT 3.345 5.89 4.745 6.06 ;
      RECT 9.025 5.89 10.425 6.06 ;
      RECT 10.425 5.89 10.595 6.41 ;
      RECT 15.555 5.89 15.725 6.41 ;
      RECT 15.725 5.89 17.125 6.06 ;
      RECT 21.405 5.89 22.805 6.06 ;
      RECT 22.805 5.89 22.975 6.41 ;
      RECT 27.935 5.89 28.105 6.41 ;
      RECT 28.105 5.89 29.505 6.06 ;
      RECT 33.785 5.89 35.185 6.06 ;
      RECT 35.185 5.89 35.355 6.41 ;
      RECT 40.315 5.89 40.485 6.41 ;
      RECT 40.485 5.89 41.885 6.06 ;
      RECT 1.08 6.16 3.175 6.33 ;
      RECT 10.595 6.16 12.69 6.33 ;
      RECT 13.46 6.16 15.555 6.33 ;
      RECT 22.975 6.16 25.07 6.33 ;
      RECT 25.84 6.16 27.935 6.33 ;
      RECT 35.355 6.16 37.45 6.33 ;
      RECT 38.22 6.16 40.315 6.33 ;
      RECT 4.945 6.18 5.195 6.59 ;
      RECT 5.195 6.18 6.5 6.35 ;
      RECT 7.27 6.18 8.575 6.35 ;
      RECT 8.575 6.18 8.825 6.59 ;
      RECT 17.325 6.18 17.575 6.59 ;
      RECT 17.575 6.18 18.88 6.35 ;
      RECT 19.65 6.18 20.955 6.35 ;
      RECT 20.955 6.18 21.205 6.59 ;
      RECT 29.705 6.18 29.955 6.59 ;
      RECT 29.955 6.18 31.26 6.35 ;
      RECT 32.03 6.18 33.335 6.35 ;
      RECT 33.335 6.18 33.585 6.59 ;
      RECT 42.085 6.18 42.335 6.59 ;
      RECT 42.335 6.18 43.64 6.35 ;
      RECT 6.8 6.31 6.97 6.64 ;
      RECT 19.18 6.31 19.35 6.64 ;
      RECT 31.56 6.31 31.73 6.64 ;
      RECT 43.94 6.31 44.11 6.64 ;
      RECT 4.415 6.42 4.945 6.59 ;
      RECT 8.825 6.42 9.355 6.59 ;
      RECT 16.795 6.42 17.325 6.59 ;
      RECT 21.205 6.42 21.735 6.59 ;
      RECT 29.175 6.42 29.705 6.59 ;
      RECT 33.585 6.42 34.115 6.59 ;
      RECT 41.555 6.42 42.085 6.59 ;
      RECT 1.08 6.66 1.41 6.83 ;
      RECT 3.095 6.66 3.425 6.83 ;
      RECT 6.17 6.66 6.5 6.83 ;
      RECT 7.27 6.66 7.6 6.83 ;
      RECT 10.345 6.66 10.675 6.83 ;
      RECT 12.36 6.66 12.69 6.83 ;
      RECT 13.46 6.66 13.79 6.83 ;
      RECT 15.475 6.66 15.805 6.83 ;
      RECT 18.55 6.66 18.88 6.83 ;
      RECT 19.65 6.66 19.98 6.83 ;
      RECT 22.725 6.66 23.055 6.83 ;
      RECT 24.74 6.66 25.07 6.83 ;
      RECT 25.84 6.66 26.17 6.83 ;
      RECT 27.855 6.66 28.185 6.83 ;
      RECT 30.93 6.66 31.26 6.83 ;
      RECT 32.03 6.66 32.36 6.83 ;
      RECT 35.105 6.66 35.435 6.83 ;
      RECT 37.12 6.66 37.45 6.83 ;
      RECT 38.22 6.66 38.55 6.83 ;
      RECT 40.235 6.66 40.565 6.83 ;
      RECT 43.31 6.66 43.64 6.83 ;
      RECT 6.8 6.85 6.97 7.18 ;
      RECT 19.18 6.85 19.35 7.18 ;
      RECT 31.56 6.85 31.73 7.18 ;
      RECT 43.94 6.85 44.11 7.18 ;
      RECT 4.415 6.9 4.945 7.07 ;
      RECT 4.945 6.9 5.195 7.31 ;
      RECT 8.575 6.9 8.825 7.31 ;
      RECT 8.825 6.9 9.355 7.07 ;
      RECT 16.795 6.9 17.325 7.07 ;
      RECT 17.325 6.9 17.575 7.31 ;
      RECT 20.955 6.9 21.205 7.31 ;
      RECT 21.205 6.9 21.735 7.07 ;
      RECT 29.175 6.9 29.705 7.07 ;
      RECT 29.705 6.9 29.955 7.31 ;
      RECT 33.335 6.9 33.585 7.31 ;
      RECT 33.585 6.9 34.115 7.07 ;
      RECT 41.555 6.9 42.085 7.07 ;
      RECT 42.085 6.9 42.335 7.31 ;
      RECT 3.175 7.08 3.345 7.6 ;
      RECT 10.425 7.08 10.595 7.6 ;
      RECT 15.555 7.08 15.725 7.6 ;
      RECT 22.805 7.08 22.975 7.6 ;
      RECT 27.935 7.08 28.105 7.6 ;
      RECT 35.185 7.08 35.355 7.6 ;
      RECT 40.315 7.08 40.485 7.6 ;
      RECT 5.195 7.14 6.5 7.31 ;
      RECT 7.27 7.14 8.575 7.31 ;
      RECT 17.575 7.14 18.88 7.31 ;
      RECT 19.65 7.14 20.955 7.31 ;
      RECT 29.955 7.14 31.26 7.31 ;
      RECT 32.03 7.14 33.335 7.31 ;
      RECT 42.335 7.14 43.64 7.31 ;
      RECT 1.08 7.16 3.175 7.33 ;
      RECT 10.595 7.16 12.69 7.33 ;
      RECT 13.46 7.16 15.555 7.33 ;
      RECT 22.975 7.16 25.07 7.33 ;
      RECT 25.84 7.16 27.935 7.33 ;
      RECT 35.355 7.16 37.45 7.33 ;
      RECT 38.22 7.16 40.315 7.33 ;
      RECT 0.61 7.295 0.78 7.625 ;
      RECT 12.99 7.295 13.16 7.625 ;
      RECT 25.37 7.295 25.54 7.625 ;
      RECT 37.75 7.295 37.92 7.625 ;
      RECT 3.345 7.43 4.745 7.6 ;
      RECT 9.025 7.43 10.425 7.6 ;
      RECT 15.725 7.43 17.125 7.6 ;
      RECT 21.405 7.43 22.805 7.6 ;
      RECT 28.105 7.43 29.505 7.6 ;
      RECT 33.785 7.43 35.185 7.6 ;
      RECT 40.485 7.43 41.885 7.6 ;
      RECT 1.08 7.7 1.41 7.87 ;
      RECT 4.945 7.7 5.275 7.87 ;
      RECT 5.605 7.7 6.5 7.87 ;
      RECT 7.27 7.7 8.165 7.87 ;
      RECT 8.495 7.7 8.825 7.87 ;
      RECT 12.36 7.7 12.69 7.87 ;
      RECT 13.46 7.7 13.79 7.87 ;
      RECT 17.325 7.7 17.655 7.87 ;
      RECT 17.985 7.7 18.88 7.87 ;
      RECT 19.65 7.7 20.545 7.87 ;
      RECT 20.875 7.7 21.205 7.87 ;
      RECT 24.74 7.7 25.07 7.87 ;
      RECT 25.84 7.7 26.17 7.87 ;
      RECT 29.705 7.7 30.035 7.87 ;
      RECT 30.365 7.7 31.26 7.87 ;
      RECT 32.03 7.7 32.925 7.87 ;
      RECT 33.255 7.7 33.585 7.87 ;
      RECT 37.12 7.7 37.45 7.87 ;
      RECT 38.22 7.7 38.55 7.87 ;
      RECT 42.085 7.7 42.415 7.87 ;
      RECT 42.745 7.7 43.64 7.87 ;
      RECT 0.61 7.945 0.78 8.275 ;
      RECT 12.99 7.945 13.16 8.275 ;
      RECT 25.37 7.945 25.54 8.275 ;
      RECT 37.75 7.945 37.92 8.275 ;
      RECT 3.175 7.97 3.345 8.49 ;
      RECT 3.345 7.97 4.745 8.14 ;
      RECT 9.025 7.97 10.425 8.14 ;
      RECT 10.425 7.97 10.595 8.49 ;
      RECT 15.555 7.97 15.725 8.49 ;
      RECT 15.725 7.97 17.125 8.14 ;
      RECT 21.405 7.97 22.805 8.14 ;
      RECT 22.805 7.97 22.975 8.49 ;
      RECT 27.935 7.97 28.105 8.49 ;
      RECT 28.105 7.97 29.505 8.14 ;
      RECT 33.785 7.97 35.185 8.14 ;
      RECT 35.185 7.97 35.355 8.49 ;
      RECT 40.315 7.97 40.485 8.49 ;
      RECT 40.485 7.97 41.885 8.14 ;
      RECT 1.08 8.24 3.175 8.41 ;
      RECT 10.595 8.24 12.69 8.41 ;
      RECT 13.46 8.24 15.555 8.41 ;
      RECT 22.975 8.24 25.07 8.41 ;
      RECT 25.84 8.24 27.935 8.41 ;
      RECT 35.355 8.24 37.45 8.41 ;
      RECT 38.22 8.24 40.315 8.41 ;
      RECT 4.945 8.26 5.195 8.67 ;
      RECT 5.195 8.26 6.5 8.43 ;
      RECT 7.27 8.26 8.575 8.43 ;
      RECT 8.575 8.26 8.825 8.67 ;
      RECT 17.325 8.26 17.575 8.67 ;
      RECT 17.575 8.26 18.88 8.43 ;
      RECT 19.65 8.26 20.955 8.43 ;
      RECT 20.955 8.26 21.205 8.67 ;
      RECT 29.705 8.26 29.955 8.67 ;
      RECT 29.955 8.26 31.26 8.43 ;
      RECT 32.03 8.26 33.335 8.43 ;
      RECT 33.335 8.26 33.585 8.67 ;
      RECT 42.085 8.26 42.335 8.67 ;
      RECT 42.335 8.26 43.64 8.43 ;
      RECT 6.8 8.39 6.97 8.72 ;
      RECT 19.18 8.39 19.35 8.72 ;
      RECT 31.56 8.39 31.73 8.72 ;
      RECT 43.94 8.39 44.11 8.72 ;
      RECT 4.415 8.5 4.945 8.67 ;
      RECT 8.825 8.5 9.355 8.67 ;
      RECT 16.795 8.5 17.325 8.67 ;
      RECT 21.205 8.5 21.735 8.67 ;
      RECT 29.175 8.5 29.705 8.67 ;
      RECT 33.585 8.5 34.115 8.67 ;
      RECT 41.555 8.5 42.085 8.67 ;
      RECT 1.08 8.74 1.41 8.91 ;
      RECT 3.095 8.74 3.425 8.91 ;
      RECT 6.17 8.74 6.5 8.91 ;
      RECT 7.27 8.74 7.6 8.91 ;
      RECT 10.345 8.74 10.675 8.91 ;
      RECT 12.36 8.74 12.69 8.91 ;
      RECT 13.46 8.74 13.79 8.91 ;
      RECT 15.475 8.74 15.805 8.91 ;
      RECT 18.55 8.74 18.88 8.91 ;
      RECT 19.65 8.74 19.98 8.91 ;
      RECT 22.725 8.74 23.055 8.91 ;
      RECT 24.74 8.74 25.07 8.91 ;
      RECT 25.84 8.74 26.17 8.91 ;
      RECT 27.855 8.74 28.185 8.91 ;
      RECT 30.93 8.74 31.26 8.91 ;
      RECT 32.03 8.74 32.36 8.91 ;
      RECT 35.105 8.74 35.435 8.91 ;
      RECT 37.12 8.74 37.45 8.91 ;
      RECT 38.22 8.74 38.55 8.91 ;
      RECT 40.235 8.74 40.565 8.91 ;
      RECT 43.31 8.74 43.64 8.91 ;
      RECT 0.53 9.28 1.625 9.45 ;
      RECT 5.605 9.28 6.285 9.45 ;
      RECT 7.485 9.28 8.165 9.45 ;
      RECT 12.145 9.28 14.005 9.45 ;
      RECT 17.985 9.28 18.665 9.45 ;
      RECT 19.865 9.28 20.545 9.45 ;
      RECT 24.525 9.28 26.385 9.45 ;
      RECT 30.365 9.28 31.045 9.45 ;
      RECT 32.245 9.28 32.925 9.45 ;
      RECT 36.905 9.28 38.765 9.45 ;
      RECT 42.745 9.28 43.425 9.45 ;
      RECT 3.095 9.82 5.275 9.99 ;
      RECT 8.495 9.82 10.675 9.99 ;
      RECT 15.475 9.82 17.655 9.99 ;
      RECT 20.875 9.82 23.055 9.99 ;
      RECT 27.855 9.82 30.035 9.99 ;
      RECT 33.255 9.82 35.435 9.99 ;
      RECT 40.235 9.82 42.415 9.99 ;
      RECT 9.645 10.845 10.315 11.015 ;
      RECT 12.085 10.845 14.065 11.015 ;
      RECT 15.835 10.845 16.505 11.015 ;
      RECT 22.025 10.845 22.695 11.015 ;
      RECT 24.465 10.845 26.445 11.015 ;
      RECT 28.215 10.845 28.885 11.015 ;
      RECT 34.405 10.845 35.075 11.015 ;
      RECT 36.845 10.845 38 11.015 ;
      RECT 11.565 11.185 11.895 11.355 ;
      RECT 14.255 11.185 14.585 11.355 ;
      RECT 23.945 11.185 24.275 11.355 ;
      RECT 26.635 11.185 26.965 11.355 ;
      RECT 36.325 11.185 36.655 11.355 ;
      RECT 9.645 11.525 12.755 11.695 ;
      RECT 13.395 11.525 16.505 11.695 ;
      RECT 22.025 11.525 25.135 11.695 ;
      RECT 25.775 11.525 28.885 11.695 ;
      RECT 34.405 11.525 37.515 11.695 ;
      RECT 7.225 12.205 7.895 12.375 ;
      RECT 9.645 12.205 10.315 12.375 ;
      RECT 12.085 12.205 14.065 12.375 ;
      RECT 15.835 12.205 16.505 12.375 ;
      RECT 18.255 12.205 18.925 12.375 ;
      RECT 19.605 12.205 20.275 12.375 ;
      RECT 22.025 12.205 22.695 12.375 ;
      RECT 24.465 12.205 26.445 12.375 ;
      RECT 28.215 12.205 28.885 12.375 ;
      RECT 30.635 12.205 31.305 12.375 ;
      RECT 31.985 12.205 32.655 12.375 ;
      RECT 34.405 12.205 35.075 12.375 ;
      RECT 36.845 12.205 38 12.375 ;
      RECT 6.72 12.545 7.05 12.715 ;
      RECT 19.1 12.545 19.43 12.715 ;
      RECT 31.48 12.545 31.81 12.715 ;
      RECT 9.645 12.885 11.645 13.055 ;
      RECT 11.645 12.885 11.815 13.735 ;
      RECT 14.335 12.885 14.505 13.735 ;
      RECT 14.505 12.885 16.505 13.055 ;
      RECT 22.025 12.885 24.025 13.055 ;
      RECT 24.025 12.885 24.195 13.735 ;
      RECT 26.715 12.885 26.885 13.735 ;
      RECT 26.885 12.885 28.885 13.055 ;
      RECT 34.405 12.885 36.405 13.055 ;
      RECT 36.405 12.885 36.575 13.735 ;
      RECT 7.225 13.565 8.245 13.735 ;
      RECT 9.645 13.565 10.315 13.735 ;
      RECT 11.815 13.565 12.755 13.735 ;
      RECT 13.395 13.565 14.335 13.735 ;
      RECT 15.835 13.565 16.505 13.735 ;
      RECT 17.905 13.565 18.925 13.735 ;
      RECT 19.605 13.565 20.625 13.735 ;
      RECT 22.025 13.565 22.695 13.735 ;
      RECT 24.195 13.565 25.135 13.735 ;
      RECT 25.775 13.565 26.715 13.735 ;
      RECT 28.215 13.565 28.885 13.735 ;
      RECT 30.285 13.565 31.305 13.735 ;
      RECT 31.985 13.565 33.005 13.735 ;
      RECT 34.405 13.565 35.075 13.735 ;
      RECT 36.575 13.565 37.515 13.735 ;
      RECT 11.565 13.905 11.895 14.075 ;
      RECT 14.255 13.905 14.585 14.075 ;
      RECT 23.945 13.905 24.275 14.075 ;
      RECT 26.635 13.905 26.965 14.075 ;
      RECT 36.325 13.905 36.655 14.075 ;
      RECT 6.72 14.325 7.05 14.495 ;
      RECT 19.1 14.325 19.43 14.495 ;
      RECT 31.48 14.325 31.81 14.495 ;
      RECT 11.565 14.465 11.645 14.635 ;
      RECT 11.645 14.465 11.815 15.535 ;
      RECT 11.815 14.465 11.895 14.635 ;
      RECT 14.255 14.465 14.335 14.635 ;
      RECT 14.335 14.465 14.505 15.535 ;
      RECT 14.505 14.465 14.585 14.635 ;
      RECT 23.945 14.465 24.025 14.635 ;
      RECT 24.025 14.465 24.195 15.535 ;
      RECT 24.195 14.465 24.275 14.635 ;
      RECT 26.635 14.465 26.715 14.635 ;
      RECT 26.715 14.465 26.885 15.535 ;
      RECT 26.885 14.465 26.965 14.635 ;
      RECT 36.325 14.465 36.405 14.635 ;
      RECT 36.405 14.465 36.575 15.535 ;
      RECT 36.575 14.465 36.655 14.635 ;
      RECT 7.225 14.805 10.315 14.975 ;
      RECT 15.835 14.805 18.925 14.975 ;
      RECT 19.605 14.805 22.695 14.975 ;
      RECT 28.215 14.805 31.305 14.975 ;
      RECT 31.985 14.805 35.075 14.975 ;
      RECT 9.645 15.365 11.645 15.535 ;
      RECT 11.815 15.365 12.755 15.535 ;
      RECT 13.395 15.365 14.335 15.535 ;
      RECT 14.505 15.365 16.505 15.535 ;
      RECT 22.025 15.365 24.025 15.535 ;
      RECT 24.195 15.365 25.135 15.535 ;
      RECT 25.775 15.365 26.715 15.535 ;
      RECT 26.885 15.365 28.885 15.535 ;
      RECT 34.405 15.365 36.405 15.535 ;
      RECT 36.575 15.365 37.515 15.535 ;
      RECT 6.72 15.705 7.05 15.875 ;
      RECT 19.1 15.705 19.43 15.875 ;
      RECT 31.48 15.705 31.81 15.875 ;
      RECT 9.645 16.045 10.315 16.215 ;
      RECT 12.085 16.045 14.065 16.215 ;
      RECT 15.835 16.045 16.505 16.215 ;
      RECT 22.025 16.045 22.695 16.215 ;
      RECT 24.465 16.045 26.445 16.215 ;
      RECT 28.215 16.045 28.885 16.215 ;
      RECT 34.405 16.045 35.075 16.215 ;
      RECT 36.845 16.045 38 16.215 ;
      RECT 9.17 16.385 9.5 16.555 ;
      RECT 16.65 16.385 16.98 16.555 ;
      RECT 21.55 16.385 21.88 16.555 ;
      RECT 29.03 16.385 29.36 16.555 ;
      RECT 33.93 16.385 34.26 16.555 ;
      RECT 9.645 16.725 12.755 16.895 ;
      RECT 13.395 16.725 16.505 16.895 ;
      RECT 22.025 16.725 25.135 16.895 ;
      RECT 25.775 16.725 28.885 16.895 ;
      RECT 34.405 16.725 37.515 16.895 ;
      RECT 0.335 17.305 44.385 17.475 ;
    LAYER met1 ;
      RECT 0.135 0.135 0.365 17.505 ;
      RECT 0.365 0.135 44.355 0.365 ;
      RECT 44.355 0.135 44.585 17.505 ;
      RECT 7.32 0.505 7.55 4.93 ;
      RECT 7.965 0.505 8.195 13.795 ;
      RECT 8.545 0.505 8.775 10.675 ;
      RECT 10.395 0.505 10.625 10.675 ;
      RECT 12.41 0.505 12.64 4.93 ;
      RECT 13.51 0.505 13.74 4.93 ;
      RECT 15.525 0.505 15.755 10.675 ;
      RECT 17.375 0.505 17.605 10.675 ;
      RECT 17.955 0.505 18.185 13.795 ;
      RECT 18.6 0.505 18.83 4.93 ;
      RECT 19.7 0.505 19.93 4.93 ;
      RECT 20.345 0.505 20.575 13.795 ;
      RECT 20.925 0.505 21.155 10.675 ;
      RECT 22.775 0.505 23.005 10.675 ;
      RECT 24.79 0.505 25.02 4.93 ;
      RECT 25.89 0.505 26.12 4.93 ;
      RECT 27.905 0.505 28.135 10.675 ;
      RECT 29.755 0.505 29.985 10.675 ;
      RECT 30.335 0.505 30.565 13.795 ;
      RECT 30.98 0.505 31.21 4.93 ;
      RECT 32.08 0.505 32.31 4.93 ;
      RECT 32.725 0.505 32.955 13.795 ;
      RECT 33.305 0.505 33.535 10.675 ;
      RECT 35.155 0.505 35.385 10.675 ;
      RECT 37.17 0.505 37.4 4.93 ;
      RECT 3.63 0.565 3.95 0.825 ;
      RECT 40.77 0.565 41.09 0.825 ;
      RECT 1.13 2.005 1.36 10.445 ;
      RECT 3.145 2.005 3.375 10.445 ;
      RECT 4.995 2.005 5.225 10.445 ;
      RECT 5.575 2.005 5.805 10.445 ;
      RECT 6.22 2.005 6.45 10.445 ;
      RECT 38.27 2.005 38.5 10.445 ;
      RECT 40.285 2.005 40.515 10.445 ;
      RECT 42.135 2.005 42.365 10.445 ;
      RECT 42.715 2.005 42.945 10.445 ;
      RECT 43.36 2.005 43.59 10.445 ;
      RECT 3.13 2.385 3.145 2.705 ;
      RECT 3.375 2.385 3.39 2.705 ;
      RECT 4.98 2.385 4.995 2.705 ;
      RECT 5.225 2.385 5.24 2.705 ;
      RECT 8.53 2.385 8.545 2.705 ;
      RECT 8.775 2.385 8.79 2.705 ;
      RECT 10.38 2.385 10.395 2.705 ;
      RECT 10.625 2.385 10.64 2.705 ;
      RECT 15.51 2.385 15.525 2.705 ;
      RECT 15.755 2.385 15.77 2.705 ;
      RECT 17.36 2.385 17.375 2.705 ;
      RECT 17.605 2.385 17.62 2.705 ;
      RECT 20.91 2.385 20.925 2.705 ;
      RECT 21.155 2.385 21.17 2.705 ;
      RECT 22.76 2.385 22.775 2.705 ;
      RECT 23.005 2.385 23.02 2.705 ;
      RECT 27.89 2.385 27.905 2.705 ;
      RECT 28.135 2.385 28.15 2.705 ;
      RECT 29.74 2.385 29.755 2.705 ;
      RECT 29.985 2.385 30 2.705 ;
      RECT 33.29 2.385 33.305 2.705 ;
      RECT 33.535 2.385 33.55 2.705 ;
      RECT 35.14 2.385 35.155 2.705 ;
      RECT 35.385 2.385 35.4 2.705 ;
      RECT 40.27 2.385 40.285 2.705 ;
      RECT 40.515 2.385 40.53 2.705 ;
      RECT 42.12 2.385 42.135 2.705 ;
      RECT 42.365 2.385 42.38 2.705 ;
      RECT 5.56 2.925 5.575 3.245 ;
      RECT 5.805 2.925 5.82 3.245 ;
      RECT 7.95 2.925 7.965 3.245 ;
      RECT 8.195 2.925 8.21 3.245 ;
      RECT 17.94 2.925 17.955 3.245 ;
      RECT 18.185 2.925 18.2 3.245 ;
      RECT 20.33 2.925 20.345 3.245 ;
      RECT 20.575 2.925 20.59 3.245 ;
      RECT 30.32 2.925 30.335 3.245 ;
      RECT 30.565 2.925 30.58 3.245 ;
      RECT 32.71 2.925 32.725 3.245 ;
      RECT 32.955 2.925 32.97 3.245 ;
      RECT 42.7 2.925 42.715 3.245 ;
      RECT 42.945 2.925 42.96 3.245 ;
      RECT 0.09 2.955 0.135 3.215 ;
      RECT 0.365 2.955 0.855 3.215 ;
      RECT 12.915 2.955 13.235 3.215 ;
      RECT 25.295 2.955 25.615 3.215 ;
      RECT 37.675 2.955 37.995 3.215 ;
      RECT 44.025 2.955 44.355 3.215 ;
      RECT 44.585 2.955 44.63 3.215 ;
      RECT 0.55 3.79 0.84 4.11 ;
      RECT 12.93 3.79 13.22 4.11 ;
      RECT 25.31 3.79 25.6 4.11 ;
      RECT 37.69 3.79 37.98 4.11 ;
      RECT 5.53 3.82 5.575 4.08 ;
      RECT 5.805 3.82 5.85 4.08 ;
      RECT 7.92 3.82 7.965 4.08 ;
      RECT 8.195 3.82 8.24 4.08 ;
      RECT 17.91 3.82 17.955 4.08 ;
      RECT 18.185 3.82 18.23 4.08 ;
      RECT 20.3 3.82 20.345 4.08 ;
      RECT 20.575 3.82 20.62 4.08 ;
      RECT 30.29 3.82 30.335 4.08 ;
      RECT 30.565 3.82 30.61 4.08 ;
      RECT 32.68 3.82 32.725 4.08 ;
      RECT 32.955 3.82 33 4.08 ;
      RECT 42.67 3.82 42.715 4.08 ;
      RECT 42.945 3.82 42.99 4.08 ;
      RECT 6.74 4.235 7.03 4.555 ;
      RECT 19.12 4.235 19.41 4.555 ;
      RECT 31.5 4.235 31.79 4.555 ;
      RECT 43.88 4.235 44.17 4.555 ;
      RECT 5.53 4.265 5.575 4.525 ;
      RECT 5.805 4.265 5.85 4.525 ;
      RECT 7.92 4.265 7.965 4.525 ;
      RECT 8.195 4.265 8.24 4.525 ;
      RECT 17.91 4.265 17.955 4.525 ;
      RECT 18.185 4.265 18.23 4.525 ;
      RECT 20.3 4.265 20.345 4.525 ;
      RECT 20.575 4.265 20.62 4.525 ;
      RECT 30.29 4.265 30.335 4.525 ;
      RECT 30.565 4.265 30.61 4.525 ;
      RECT 32.68 4.265 32.725 4.525 ;
      RECT 32.955 4.265 33 4.525 ;
      RECT 42.67 4.265 42.715 4.525 ;
      RECT 42.945 4.265 42.99 4.525 ;
      RECT 1.36 4.665 3.145 7.785 ;
      RECT 5.805 4.665 6.22 7.785 ;
      RECT 38.5 4.665 40.285 7.785 ;
      RECT 42.945 4.665 43.36 7.785 ;
      RECT 6.74 4.775 7.03 5.095 ;
      RECT 19.12 4.775 19.41 5.095 ;
      RECT 31.5 4.775 31.79 5.095 ;
      RECT 43.88 4.775 44.17 5.095 ;
      RECT 0.55 5.22 0.84 5.54 ;
      RECT 12.93 5.22 13.22 5.54 ;
      RECT 25.31 5.22 25.6 5.54 ;
      RECT 37.69 5.22 37.98 5.54 ;
      RECT 7.32 5.44 7.55 15.035 ;
      RECT 12.41 5.44 12.64 11.755 ;
      RECT 13.51 5.44 13.74 11.755 ;
      RECT 18.6 5.44 18.83 15.035 ;
      RECT 19.7 5.44 19.93 15.035 ;
      RECT 24.79 5.44 25.02 11.755 ;
      RECT 25.89 5.44 26.12 11.755 ;
      RECT 30.98 5.44 31.21 15.035 ;
      RECT 32.08 5.44 32.31 15.035 ;
      RECT 37.17 5.44 37.4 11.755 ;
      RECT 0.55 5.87 0.84 6.19 ;
      RECT 12.93 5.87 13.22 6.19 ;
      RECT 25.31 5.87 25.6 6.19 ;
      RECT 37.69 5.87 37.98 6.19 ;
      RECT 6.74 6.315 7.03 6.635 ;
      RECT 19.12 6.315 19.41 6.635 ;
      RECT 31.5 6.315 31.79 6.635 ;
      RECT 43.88 6.315 44.17 6.635 ;
      RECT 6.74 6.855 7.03 7.175 ;
      RECT 19.12 6.855 19.41 7.175 ;
      RECT 31.5 6.855 31.79 7.175 ;
      RECT 43.88 6.855 44.17 7.175 ;
      RECT 0.55 7.3 0.84 7.62 ;
      RECT 12.93 7.3 13.22 7.62 ;
      RECT 25.31 7.3 25.6 7.62 ;
      RECT 37.69 7.3 37.98 7.62 ;
      RECT 0.55 7.95 0.84 8.27 ;
      RECT 12.93 7.95 13.22 8.27 ;
      RECT 25.31 7.95 25.6 8.27 ;
      RECT 37.69 7.95 37.98 8.27 ;
      RECT 5.53 7.98 5.575 8.24 ;
      RECT 5.805 7.98 5.85 8.24 ;
      RECT 7.92 7.98 7.965 8.24 ;
      RECT 8.195 7.98 8.24 8.24 ;
      RECT 17.91 7.98 17.955 8.24 ;
      RECT 18.185 7.98 18.23 8.24 ;
      RECT 20.3 7.98 20.345 8.24 ;
      RECT 20.575 7.98 20.62 8.24 ;
      RECT 30.29 7.98 30.335 8.24 ;
      RECT 30.565 7.98 30.61 8.24 ;
      RECT 32.68 7.98 32.725 8.24 ;
      RECT 32.955 7.98 33 8.24 ;
      RECT 42.67 7.98 42.715 8.24 ;
      RECT 42.945 7.98 42.99 8.24 ;
      RECT 6.74 8.395 7.03 8.715 ;
      RECT 19.12 8.395 19.41 8.715 ;
      RECT 31.5 8.395 31.79 8.715 ;
      RECT 43.88 8.395 44.17 8.715 ;
      RECT 5.53 8.425 5.575 8.685 ;
      RECT 5.805 8.425 5.85 8.685 ;
      RECT 7.92 8.425 7.965 8.685 ;
      RECT 8.195 8.425 8.24 8.685 ;
      RECT 17.91 8.425 17.955 8.685 ;
      RECT 18.185 8.425 18.23 8.685 ;
      RECT 20.3 8.425 20.345 8.685 ;
      RECT 20.575 8.425 20.62 8.685 ;
      RECT 30.29 8.425 30.335 8.685 ;
      RECT 30.565 8.425 30.61 8.685 ;
      RECT 32.68 8.425 32.725 8.685 ;
      RECT 32.955 8.425 33 8.685 ;
      RECT 42.67 8.425 42.715 8.685 ;
      RECT 42.945 8.425 42.99 8.685 ;
      RECT 5.56 9.205 5.575 9.525 ;
      RECT 5.805 9.205 5.82 9.525 ;
      RECT 7.95 9.205 7.965 9.525 ;
      RECT 8.195 9.205 8.21 9.525 ;
      RECT 17.94 9.205 17.955 9.525 ;
      RECT 18.185 9.205 18.2 9.525 ;
      RECT 20.33 9.205 20.345 9.525 ;
      RECT 20.575 9.205 20.59 9.525 ;
      RECT 30.32 9.205 30.335 9.525 ;
      RECT 30.565 9.205 30.58 9.525 ;
      RECT 32.71 9.205 32.725 9.525 ;
      RECT 32.955 9.205 32.97 9.525 ;
      RECT 42.7 9.205 42.715 9.525 ;
      RECT 42.945 9.205 42.96 9.525 ;
      RECT 0.09 9.235 0.135 9.495 ;
      RECT 0.365 9.235 0.855 9.495 ;
      RECT 12.915 9.235 13.235 9.495 ;
      RECT 25.295 9.235 25.615 9.495 ;
      RECT 37.675 9.235 37.995 9.495 ;
      RECT 44.025 9.235 44.355 9.495 ;
      RECT 44.585 9.235 44.63 9.495 ;
      RECT 3.13 9.745 3.145 10.065 ;
      RECT 3.375 9.745 3.39 10.065 ;
      RECT 4.98 9.745 4.995 10.065 ;
      RECT 5.225 9.745 5.24 10.065 ;
      RECT 8.53 9.745 8.545 10.065 ;
      RECT 8.775 9.745 8.79 10.065 ;
      RECT 10.38 9.745 10.395 10.065 ;
      RECT 10.625 9.745 10.64 10.065 ;
      RECT 15.51 9.745 15.525 10.065 ;
      RECT 15.755 9.745 15.77 10.065 ;
      RECT 17.36 9.745 17.375 10.065 ;
      RECT 17.605 9.745 17.62 10.065 ;
      RECT 20.91 9.745 20.925 10.065 ;
      RECT 21.155 9.745 21.17 10.065 ;
      RECT 22.76 9.745 22.775 10.065 ;
      RECT 23.005 9.745 23.02 10.065 ;
      RECT 27.89 9.745 27.905 10.065 ;
      RECT 28.135 9.745 28.15 10.065 ;
      RECT 29.74 9.745 29.755 10.065 ;
      RECT 29.985 9.745 30 10.065 ;
      RECT 33.29 9.745 33.305 10.065 ;
      RECT 33.535 9.745 33.55 10.065 ;
      RECT 35.14 9.745 35.155 10.065 ;
      RECT 35.385 9.745 35.4 10.065 ;
      RECT 40.27 9.745 40.285 10.065 ;
      RECT 40.515 9.745 40.53 10.065 ;
      RECT 42.12 9.745 42.135 10.065 ;
      RECT 42.365 9.745 42.38 10.065 ;
      RECT 8.775 10.445 9.865 10.675 ;
      RECT 9.865 10.445 10.095 16.275 ;
      RECT 10.095 10.445 10.395 10.675 ;
      RECT 15.755 10.445 16.055 10.675 ;
      RECT 16.055 10.445 16.285 16.275 ;
      RECT 16.285 10.445 17.375 10.675 ;
      RECT 21.155 10.445 22.245 10.675 ;
      RECT 22.245 10.445 22.475 16.275 ;
      RECT 22.475 10.445 22.775 10.675 ;
      RECT 28.135 10.445 28.435 10.675 ;
      RECT 28.435 10.445 28.665 16.275 ;
      RECT 28.665 10.445 29.755 10.675 ;
      RECT 33.535 10.445 34.625 10.675 ;
      RECT 34.625 10.445 34.855 16.275 ;
      RECT 34.855 10.445 35.155 10.675 ;
      RECT 12.96 10.785 13.19 16.275 ;
      RECT 25.34 10.785 25.57 16.275 ;
      RECT 37.72 10.785 37.95 16.275 ;
      RECT 11.615 11.125 11.845 13.115 ;
      RECT 14.305 11.125 14.535 13.115 ;
      RECT 23.995 11.125 24.225 13.115 ;
      RECT 26.685 11.125 26.915 13.115 ;
      RECT 36.375 11.125 36.605 13.115 ;
      RECT 7.92 11.14 7.965 11.4 ;
      RECT 8.195 11.14 8.24 11.4 ;
      RECT 12.915 11.14 12.96 11.4 ;
      RECT 13.19 11.14 13.235 11.4 ;
      RECT 17.91 11.14 17.955 11.4 ;
      RECT 18.185 11.14 18.23 11.4 ;
      RECT 20.3 11.14 20.345 11.4 ;
      RECT 20.575 11.14 20.62 11.4 ;
      RECT 25.295 11.14 25.34 11.4 ;
      RECT 25.57 11.14 25.615 11.4 ;
      RECT 30.29 11.14 30.335 11.4 ;
      RECT 30.565 11.14 30.61 11.4 ;
      RECT 32.68 11.14 32.725 11.4 ;
      RECT 32.955 11.14 33 11.4 ;
      RECT 37.675 11.14 37.72 11.4 ;
      RECT 37.95 11.14 37.995 11.4 ;
      RECT 6.77 12.485 7 15.935 ;
      RECT 19.15 12.485 19.38 15.935 ;
      RECT 31.53 12.485 31.76 15.935 ;
      RECT 6.755 13.66 6.77 13.98 ;
      RECT 7 13.66 7.015 13.98 ;
      RECT 19.135 13.66 19.15 13.98 ;
      RECT 19.38 13.66 19.395 13.98 ;
      RECT 31.515 13.66 31.53 13.98 ;
      RECT 31.76 13.66 31.775 13.98 ;
      RECT 11.615 13.845 11.845 16.955 ;
      RECT 14.305 13.845 14.535 16.955 ;
      RECT 23.995 13.845 24.225 16.955 ;
      RECT 26.685 13.845 26.915 16.955 ;
      RECT 36.375 13.845 36.605 16.955 ;
      RECT 0.365 17.275 44.355 17.505 ;
    LAYER met2 ;
      RECT 0.52 0.565 44.72 0.825 ;
      RECT 0 2.415 0.077 2.675 ;
      RECT 0.617 2.415 44.72 2.675 ;
      RECT 0 2.955 0.077 3.215 ;
      RECT 0.617 2.955 44.72 3.215 ;
      RECT 0 3.82 44.72 4.08 ;
      RECT 0 4.265 44.72 4.525 ;
      RECT 0.52 4.805 44.72 5.065 ;
      RECT 0.52 5.25 44.72 5.51 ;
      RECT 0.52 5.9 44.72 6.16 ;
      RECT 0.52 6.345 44.72 6.605 ;
      RECT 0.52 6.885 44.72 7.145 ;
      RECT 0.52 7.33 44.72 7.59 ;
      RECT 0 7.98 44.72 8.24 ;
      RECT 0 8.425 44.72 8.685 ;
      RECT 0 9.235 44.72 9.495 ;
      RECT 0 9.775 44.72 10.035 ;
      RECT 7.92 11.14 18.23 11.4 ;
      RECT 20.3 11.14 30.61 11.4 ;
      RECT 32.68 11.14 37.995 11.4 ;
      RECT 6.755 13.66 7.015 13.69 ;
      RECT 19.135 13.66 19.395 13.69 ;
      RECT 31.515 13.66 31.775 13.69 ;
      RECT 0.52 13.69 44.72 13.95 ;
      RECT 6.755 13.95 7.015 13.98 ;
      RECT 19.135 13.95 19.395 13.98 ;
      RECT 31.515 13.95 31.775 13.98 ;
  END
END array_3x5_5t

END LIBRARY
