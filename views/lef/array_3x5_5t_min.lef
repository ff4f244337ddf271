# array_3x5_5t_min: written by purl_tiles/views/lef.py from the array's GDS and recipe
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO array_3x5_5t_min
  CLASS BLOCK ;
  FOREIGN array_3x5_5t_min ;
  ORIGIN 0 0 ;
  SIZE 30.3 BY 17.34 ;
  SYMMETRY X Y ;
  PIN BL[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.195 4.98 5.425 5.21 ;
    END
  END BL[0]
  PIN BL[1]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 12.485 4.98 12.715 5.21 ;
    END
  END BL[1]
  PIN BL[2]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 13.455 4.98 13.685 5.21 ;
    END
  END BL[2]
  PIN BL[3]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 20.745 4.98 20.975 5.21 ;
    END
  END BL[3]
  PIN BL[4]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 21.715 4.98 21.945 5.21 ;
    END
  END BL[4]
  PIN BLB[0]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.355 4.98 8.585 5.21 ;
    END
  END BLB[0]
  PIN BLB[1]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 9.325 4.98 9.555 5.21 ;
    END
  END BLB[1]
  PIN BLB[2]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 16.615 4.98 16.845 5.21 ;
    END
  END BLB[2]
  PIN BLB[3]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 17.585 4.98 17.815 5.21 ;
    END
  END BLB[3]
  PIN BLB[4]
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 24.875 4.98 25.105 5.21 ;
    END
  END BLB[4]
  PIN RWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 4.745 0.38 5.005 ;
    END
  END RWL[0]
  PIN RWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 6.165 0.38 6.425 ;
    END
  END RWL[1]
  PIN RWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 6.705 0.38 6.965 ;
    END
  END RWL[2]
  PIN WWL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 5.16 0.38 5.42 ;
    END
  END WWL[0]
  PIN WWL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 5.75 0.38 6.01 ;
    END
  END WWL[1]
  PIN WWL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.12 7.12 0.38 7.38 ;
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
        RECT 0.12 13.39 0.38 13.65 ;
    END
  END WE
  PIN DIN[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.02 16.055 6.25 16.285 ;
    END
  END DIN[0]
  PIN DIN[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 11.66 16.055 11.89 16.285 ;
    END
  END DIN[1]
  PIN DIN[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 14.28 16.055 14.51 16.285 ;
    END
  END DIN[2]
  PIN DIN[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 19.92 16.055 20.15 16.285 ;
    END
  END DIN[3]
  PIN DIN[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 22.54 16.055 22.77 16.285 ;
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
      RECT 0.165 0.165 0.335 17.175 ;
      RECT 0.335 0.165 29.965 0.335 ;
      RECT 29.965 0.165 30.135 17.175 ;
      RECT 2.595 0.61 2.925 0.78 ;
      RECT 27.375 0.61 27.705 0.78 ;
      RECT 6.085 0.915 7.475 1.085 ;
      RECT 10.435 0.915 11.825 1.085 ;
      RECT 14.345 0.915 15.735 1.085 ;
      RECT 18.695 0.915 20.085 1.085 ;
      RECT 22.605 0.915 23.995 1.085 ;
      RECT 5.145 1.345 7.455 1.515 ;
      RECT 10.455 1.345 12.765 1.515 ;
      RECT 13.405 1.345 15.715 1.515 ;
      RECT 18.715 1.345 21.025 1.515 ;
      RECT 21.665 1.345 23.975 1.515 ;
      RECT 6.085 1.775 7.475 1.945 ;
      RECT 10.435 1.775 11.825 1.945 ;
      RECT 14.345 1.775 15.735 1.945 ;
      RECT 18.695 1.775 20.085 1.945 ;
      RECT 22.605 1.775 23.995 1.945 ;
      RECT 2.175 2.46 3.565 2.63 ;
      RECT 6.085 2.46 7.475 2.63 ;
      RECT 10.435 2.46 11.825 2.63 ;
      RECT 14.345 2.46 15.735 2.63 ;
      RECT 18.695 2.46 20.085 2.63 ;
      RECT 22.605 2.46 23.995 2.63 ;
      RECT 26.955 2.46 28.345 2.63 ;
      RECT 0.53 3 1.56 3.17 ;
      RECT 3.785 3 4.4 3.17 ;
      RECT 5.25 3 5.865 3.17 ;
      RECT 8.09 3 9.82 3.17 ;
      RECT 12.045 3 12.66 3.17 ;
      RECT 13.51 3 14.125 3.17 ;
      RECT 16.35 3 18.08 3.17 ;
      RECT 20.305 3 20.92 3.17 ;
      RECT 21.77 3 22.385 3.17 ;
      RECT 24.61 3 26.34 3.17 ;
      RECT 28.565 3 29.18 3.17 ;
      RECT 1.015 3.54 1.345 3.71 ;
      RECT 3.235 3.54 3.565 3.71 ;
      RECT 3.785 3.54 4.505 3.71 ;
      RECT 5.145 3.54 5.865 3.71 ;
      RECT 6.085 3.54 6.415 3.71 ;
      RECT 8.305 3.54 8.635 3.71 ;
      RECT 9.275 3.54 9.605 3.71 ;
      RECT 11.495 3.54 11.825 3.71 ;
      RECT 12.045 3.54 12.765 3.71 ;
      RECT 13.405 3.54 14.125 3.71 ;
      RECT 14.345 3.54 14.675 3.71 ;
      RECT 16.565 3.54 16.895 3.71 ;
      RECT 17.535 3.54 17.865 3.71 ;
      RECT 19.755 3.54 20.085 3.71 ;
      RECT 20.305 3.54 21.025 3.71 ;
      RECT 21.665 3.54 22.385 3.71 ;
      RECT 22.605 3.54 22.935 3.71 ;
      RECT 24.825 3.54 25.155 3.71 ;
      RECT 25.795 3.54 26.125 3.71 ;
      RECT 28.015 3.54 28.345 3.71 ;
      RECT 28.565 3.54 29.285 3.71 ;
      RECT 0.61 3.755 0.78 4.085 ;
      RECT 8.87 3.755 9.04 4.085 ;
      RECT 17.13 3.755 17.3 4.085 ;
      RECT 25.39 3.755 25.56 4.085 ;
      RECT 2.255 3.785 2.425 4.24 ;
      RECT 2.425 3.785 3.035 3.955 ;
      RECT 6.615 3.785 7.225 3.955 ;
      RECT 7.225 3.785 7.395 4.24 ;
      RECT 10.515 3.785 10.685 4.24 ;
      RECT 10.685 3.785 11.295 3.955 ;
      RECT 14.875 3.785 15.485 3.955 ;
      RECT 15.485 3.785 15.655 4.24 ;
      RECT 18.775 3.785 18.945 4.24 ;
      RECT 18.945 3.785 19.555 3.955 ;
      RECT 23.135 3.785 23.745 3.955 ;
      RECT 23.745 3.785 23.915 4.24 ;
      RECT 27.035 3.785 27.205 4.24 ;
      RECT 27.205 3.785 27.815 3.955 ;
      RECT 1.015 3.99 2.255 4.16 ;
      RECT 7.395 3.99 8.635 4.16 ;
      RECT 9.275 3.99 10.515 4.16 ;
      RECT 15.655 3.99 16.895 4.16 ;
      RECT 17.535 3.99 18.775 4.16 ;
      RECT 23.915 3.99 25.155 4.16 ;
      RECT 25.795 3.99 27.035 4.16 ;
      RECT 3.235 4.09 3.485 4.45 ;
      RECT 3.485 4.09 4.505 4.26 ;
      RECT 5.145 4.09 6.165 4.26 ;
      RECT 6.165 4.09 6.415 4.45 ;
      RECT 11.495 4.09 11.745 4.45 ;
      RECT 11.745 4.09 12.765 4.26 ;
      RECT 13.405 4.09 14.425 4.26 ;
      RECT 14.425 4.09 14.675 4.45 ;
      RECT 19.755 4.09 20.005 4.45 ;
      RECT 20.005 4.09 21.025 4.26 ;
      RECT 21.665 4.09 22.685 4.26 ;
      RECT 22.685 4.09 22.935 4.45 ;
      RECT 28.015 4.09 28.265 4.45 ;
      RECT 28.265 4.09 29.285 4.26 ;
      RECT 4.74 4.17 4.91 4.5 ;
      RECT 13 4.17 13.17 4.5 ;
      RECT 21.26 4.17 21.43 4.5 ;
      RECT 29.52 4.17 29.69 4.5 ;
      RECT 2.705 4.28 3.235 4.45 ;
      RECT 6.415 4.28 6.945 4.45 ;
      RECT 10.965 4.28 11.495 4.45 ;
      RECT 14.675 4.28 15.205 4.45 ;
      RECT 19.225 4.28 19.755 4.45 ;
      RECT 22.935 4.28 23.465 4.45 ;
      RECT 27.485 4.28 28.015 4.45 ;
      RECT 1.015 4.52 1.345 4.69 ;
      RECT 2.175 4.52 2.505 4.69 ;
      RECT 4.175 4.52 4.505 4.69 ;
      RECT 5.145 4.52 5.475 4.69 ;
      RECT 7.145 4.52 7.475 4.69 ;
      RECT 8.305 4.52 8.635 4.69 ;
      RECT 9.275 4.52 9.605 4.69 ;
      RECT 10.435 4.52 10.765 4.69 ;
      RECT 12.435 4.52 12.765 4.69 ;
      RECT 13.405 4.52 13.735 4.69 ;
      RECT 15.405 4.52 15.735 4.69 ;
      RECT 16.565 4.52 16.895 4.69 ;
      RECT 17.535 4.52 17.865 4.69 ;
      RECT 18.695 4.52 19.025 4.69 ;
      RECT 20.695 4.52 21.025 4.69 ;
      RECT 21.665 4.52 21.995 4.69 ;
      RECT 23.665 4.52 23.995 4.69 ;
      RECT 24.825 4.52 25.155 4.69 ;
      RECT 25.795 4.52 26.125 4.69 ;
      RECT 26.955 4.52 27.285 4.69 ;
      RECT 28.955 4.52 29.285 4.69 ;
      RECT 4.74 4.71 4.91 5.04 ;
      RECT 13 4.71 13.17 5.04 ;
      RECT 21.26 4.71 21.43 5.04 ;
      RECT 29.52 4.71 29.69 5.04 ;
      RECT 2.705 4.76 3.235 4.93 ;
      RECT 3.235 4.76 3.485 5.12 ;
      RECT 6.165 4.76 6.415 5.12 ;
      RECT 6.415 4.76 6.945 4.93 ;
      RECT 10.965 4.76 11.495 4.93 ;
      RECT 11.495 4.76 11.745 5.12 ;
      RECT 14.425 4.76 14.675 5.12 ;
      RECT 14.675 4.76 15.205 4.93 ;
      RECT 19.225 4.76 19.755 4.93 ;
      RECT 19.755 4.76 20.005 5.12 ;
      RECT 22.685 4.76 22.935 5.12 ;
      RECT 22.935 4.76 23.465 4.93 ;
      RECT 27.485 4.76 28.015 4.93 ;
      RECT 28.015 4.76 28.265 5.12 ;
      RECT 3.485 4.95 4.505 5.12 ;
      RECT 5.145 4.95 6.165 5.12 ;
      RECT 11.745 4.95 12.765 5.12 ;
      RECT 13.405 4.95 14.425 5.12 ;
      RECT 20.005 4.95 21.025 5.12 ;
      RECT 21.665 4.95 22.685 5.12 ;
      RECT 28.265 4.95 29.285 5.12 ;
      RECT 2.255 4.97 2.425 5.425 ;
      RECT 7.225 4.97 7.395 5.425 ;
      RECT 10.515 4.97 10.685 5.425 ;
      RECT 15.485 4.97 15.655 5.425 ;
      RECT 18.775 4.97 18.945 5.425 ;
      RECT 23.745 4.97 23.915 5.425 ;
      RECT 27.035 4.97 27.205 5.425 ;
      RECT 1.015 5.05 2.255 5.22 ;
      RECT 7.395 5.05 8.635 5.22 ;
      RECT 9.275 5.05 10.515 5.22 ;
      RECT 15.655 5.05 16.895 5.22 ;
      RECT 17.535 5.05 18.775 5.22 ;
      RECT 23.915 5.05 25.155 5.22 ;
      RECT 25.795 5.05 27.035 5.22 ;
      RECT 0.61 5.125 0.78 5.455 ;
      RECT 8.87 5.125 9.04 5.455 ;
      RECT 17.13 5.125 17.3 5.455 ;
      RECT 25.39 5.125 25.56 5.455 ;
      RECT 2.425 5.255 3.035 5.425 ;
      RECT 6.615 5.255 7.225 5.425 ;
      RECT 10.685 5.255 11.295 5.425 ;
      RECT 14.875 5.255 15.485 5.425 ;
      RECT 18.945 5.255 19.555 5.425 ;
      RECT 23.135 5.255 23.745 5.425 ;
      RECT 27.205 5.255 27.815 5.425 ;
      RECT 1.015 5.5 1.345 5.67 ;
      RECT 3.235 5.5 3.565 5.67 ;
      RECT 3.785 5.5 4.505 5.67 ;
      RECT 5.145 5.5 5.865 5.67 ;
      RECT 6.085 5.5 6.415 5.67 ;
      RECT 8.305 5.5 8.635 5.67 ;
      RECT 9.275 5.5 9.605 5.67 ;
      RECT 11.495 5.5 11.825 5.67 ;
      RECT 12.045 5.5 12.765 5.67 ;
      RECT 13.405 5.5 14.125 5.67 ;
      RECT 14.345 5.5 14.675 5.67 ;
      RECT 16.565 5.5 16.895 5.67 ;
      RECT 17.535 5.5 17.865 5.67 ;
      RECT 19.755 5.5 20.085 5.67 ;
      RECT 20.305 5.5 21.025 5.67 ;
      RECT 21.665 5.5 22.385 5.67 ;
      RECT 22.605 5.5 22.935 5.67 ;
      RECT 24.825 5.5 25.155 5.67 ;
      RECT 25.795 5.5 26.125 5.67 ;
      RECT 28.015 5.5 28.345 5.67 ;
      RECT 28.565 5.5 29.285 5.67 ;
      RECT 0.61 5.715 0.78 6.045 ;
      RECT 8.87 5.715 9.04 6.045 ;
      RECT 17.13 5.715 17.3 6.045 ;
      RECT 25.39 5.715 25.56 6.045 ;
      RECT 2.255 5.745 2.425 6.2 ;
      RECT 2.425 5.745 3.035 5.915 ;
      RECT 6.615 5.745 7.225 5.915 ;
      RECT 7.225 5.745 7.395 6.2 ;
      RECT 10.515 5.745 10.685 6.2 ;
      RECT 10.685 5.745 11.295 5.915 ;
      RECT 14.875 5.745 15.485 5.915 ;
      RECT 15.485 5.745 15.655 6.2 ;
      RECT 18.775 5.745 18.945 6.2 ;
      RECT 18.945 5.745 19.555 5.915 ;
      RECT 23.135 5.745 23.745 5.915 ;
      RECT 23.745 5.745 23.915 6.2 ;
      RECT 27.035 5.745 27.205 6.2 ;
      RECT 27.205 5.745 27.815 5.915 ;
      RECT 1.015 5.95 2.255 6.12 ;
      RECT 7.395 5.95 8.635 6.12 ;
      RECT 9.275 5.95 10.515 6.12 ;
      RECT 15.655 5.95 16.895 6.12 ;
      RECT 17.535 5.95 18.775 6.12 ;
      RECT 23.915 5.95 25.155 6.12 ;
      RECT 25.795 5.95 27.035 6.12 ;
      RECT 3.235 6.05 3.485 6.41 ;
      RECT 3.485 6.05 4.505 6.22 ;
      RECT 5.145 6.05 6.165 6.22 ;
      RECT 6.165 6.05 6.415 6.41 ;
      RECT 11.495 6.05 11.745 6.41 ;
      RECT 11.745 6.05 12.765 6.22 ;
      RECT 13.405 6.05 14.425 6.22 ;
      RECT 14.425 6.05 14.675 6.41 ;
      RECT 19.755 6.05 20.005 6.41 ;
      RECT 20.005 6.05 21.025 6.22 ;
      RECT 21.665 6.05 22.685 6.22 ;
      RECT 22.685 6.05 22.935 6.41 ;
      RECT 28.015 6.05 28.265 6.41 ;
      RECT 28.265 6.05 29.285 6.22 ;
      RECT 4.74 6.13 4.91 6.46 ;
      RECT 13 6.13 13.17 6.46 ;
      RECT 21.26 6.13 21.43 6.46 ;
      RECT 29.52 6.13 29.69 6.46 ;
      RECT 2.705 6.24 3.235 6.41 ;
      RECT 6.415 6.24 6.945 6.41 ;
      RECT 10.965 6.24 11.495 6.41 ;
      RECT 14.675 6.24 15.205 6.41 ;
      RECT 19.225 6.24 19.755 6.41 ;
      RECT 22.935 6.24 23.465 6.41 ;
      RECT 27.485 6.24 28.015 6.41 ;
      RECT 1.015 6.48 1.345 6.65 ;
      RECT 2.175 6.48 2.505 6.65 ;
      RECT 4.175 6.48 4.505 6.65 ;
      RECT 5.145 6.48 5.475 6.65 ;
      RECT 7.145 6.48 7.475 6.65 ;
      RECT 8.305 6.48 8.635 6.65 ;
      RECT 9.275 6.48 9.605 6.65 ;
      RECT 10.435 6.48 10.765 6.65 ;
      RECT 12.435 6.48 12.765 6.65 ;
      RECT 13.405 6.48 13.735 6.65 ;
      RECT 15.405 6.48 15.735 6.65 ;
      RECT 16.565 6.48 16.895 6.65 ;
      RECT 17.535 6.48 17.865 6.65 ;
      RECT 18.695 6.48 19.025 6.65 ;
      RECT 20.695 6.48 21.025 6.65 ;
      RECT 21.665 6.48 21.995 6.65 ;
      RECT 23.665 6.48 23.995 6.65 ;
      RECT 24.825 6.48 25.155 6.65 ;
      RECT 25.795 6.48 26.125 6.65 ;
      RECT 26.955 6.48 27.285 6.65 ;
      RECT 28.955 6.48 29.285 6.65 ;
      RECT 4.74 6.67 4.91 7 ;
      RECT 13 6.67 13.17 7 ;
      RECT 21.26 6.67 21.43 7 ;
      RECT 29.52 6.67 29.69 7 ;
      RECT 2.705 6.72 3.235 6.89 ;
      RECT 3.235 6.72 3.485 7.08 ;
      RECT 6.165 6.72 6.415 7.08 ;
      RECT 6.415 6.72 6.945 6.89 ;
      RECT 10.965 6.72 11.495 6.89 ;
      RECT 11.495 6.72 11.745 7.08 ;
      RECT 14.425 6.72 14.675 7.08 ;
      RECT 14.675 6.72 15.205 6.89 ;
      RECT 19.225 6.72 19.755 6.89 ;
      RECT 19.755 6.72 20.005 7.08 ;
      RECT 22.685 6.72 22.935 7.08 ;
      RECT 22.935 6.72 23.465 6.89 ;
      RECT 27.485 6.72 28.015 6.89 ;
      RECT 28.015 6.72 28.265 7.08 ;
      RECT 3.485 6.91 4.505 7.08 ;
      RECT 5.145 6.91 6.165 7.08 ;
      RECT 11.745 6.91 12.765 7.08 ;
      RECT 13.405 6.91 14.425 7.08 ;
      RECT 20.005 6.91 21.025 7.08 ;
      RECT 21.665 6.91 22.685 7.08 ;
      RECT 28.265 6.91 29.285 7.08 ;
      RECT 2.255 6.93 2.425 7.385 ;
      RECT 7.225 6.93 7.395 7.385 ;
      RECT 10.515 6.93 10.685 7.385 ;
      RECT 15.485 6.93 15.655 7.385 ;
      RECT 18.775 6.93 18.945 7.385 ;
      RECT 23.745 6.93 23.915 7.385 ;
      RECT 27.035 6.93 27.205 7.385 ;
      RECT 1.015 7.01 2.255 7.18 ;
      RECT 7.395 7.01 8.635 7.18 ;
      RECT 9.275 7.01 10.515 7.18 ;
      RECT 15.655 7.01 16.895 7.18 ;
      RECT 17.535 7.01 18.775 7.18 ;
      RECT 23.915 7.01 25.155 7.18 ;
      RECT 25.795 7.01 27.035 7.18 ;
      RECT 0.61 7.085 0.78 7.415 ;
      RECT 8.87 7.085 9.04 7.415 ;
      RECT 17.13 7.085 17.3 7.415 ;
      RECT 25.39 7.085 25.56 7.415 ;
      RECT 2.425 7.215 3.035 7.385 ;
      RECT 6.615 7.215 7.225 7.385 ;
      RECT 10.685 7.215 11.295 7.385 ;
      RECT 14.875 7.215 15.485 7.385 ;
      RECT 18.945 7.215 19.555 7.385 ;
      RECT 23.135 7.215 23.745 7.385 ;
      RECT 27.205 7.215 27.815 7.385 ;
      RECT 1.015 7.46 1.345 7.63 ;
      RECT 3.235 7.46 3.565 7.63 ;
      RECT 3.785 7.46 4.505 7.63 ;
      RECT 5.145 7.46 5.865 7.63 ;
      RECT 6.085 7.46 6.415 7.63 ;
      RECT 8.305 7.46 8.635 7.63 ;
      RECT 9.275 7.46 9.605 7.63 ;
      RECT 11.495 7.46 11.825 7.63 ;
      RECT 12.045 7.46 12.765 7.63 ;
      RECT 13.405 7.46 14.125 7.63 ;
      RECT 14.345 7.46 14.675 7.63 ;
      RECT 16.565 7.46 16.895 7.63 ;
      RECT 17.535 7.46 17.865 7.63 ;
      RECT 19.755 7.46 20.085 7.63 ;
      RECT 20.305 7.46 21.025 7.63 ;
      RECT 21.665 7.46 22.385 7.63 ;
      RECT 22.605 7.46 22.935 7.63 ;
      RECT 24.825 7.46 25.155 7.63 ;
      RECT 25.795 7.46 26.125 7.63 ;
      RECT 28.015 7.46 28.345 7.63 ;
      RECT 28.565 7.46 29.285 7.63 ;
      RECT 0.61 7.675 0.78 8.005 ;
      RECT 8.87 7.675 9.04 8.005 ;
      RECT 17.13 7.675 17.3 8.005 ;
      RECT 25.39 7.675 25.56 8.005 ;
      RECT 2.255 7.705 2.425 8.16 ;
      RECT 2.425 7.705 3.035 7.875 ;
      RECT 6.615 7.705 7.225 7.875 ;
      RECT 7.225 7.705 7.395 8.16 ;
      RECT 10.515 7.705 10.685 8.16 ;
      RECT 10.685 7.705 11.295 7.875 ;
      RECT 14.875 7.705 15.485 7.875 ;
      RECT 15.485 7.705 15.655 8.16 ;
      RECT 18.775 7.705 18.945 8.16 ;
      RECT 18.945 7.705 19.555 7.875 ;
      RECT 23.135 7.705 23.745 7.875 ;
      RECT 23.745 7.705 23.915 8.16 ;
      RECT 27.035 7.705 27.205 8.16 ;
      RECT 27.205 7.705 27.815 7.875 ;
      RECT 1.015 7.91 2.255 8.08 ;
      RECT 7.395 7.91 8.635 8.08 ;
      RECT 9.275 7.91 10.515 8.08 ;
      RECT 15.655 7.91 16.895 8.08 ;
      RECT 17.535 7.91 18.775 8.08 ;
      RECT 23.915 7.91 25.155 8.08 ;
      RECT 25.795 7.91 27.035 8.08 ;
      RECT 3.235 8.01 3.485 8.37 ;
      RECT 3.485 8.01 4.505 8.18 ;
      RECT 5.145 8.01 6.165 8.18 ;
      RECT 6.165 8.01 6.415 8.37 ;
      RECT 11.495 8.01 11.745 8.37 ;
      RECT 11.745 8.01 12.765 8.18 ;
      RECT 13.405 8.01 14.425 8.18 ;
      RECT 14.425 8.01 14.675 8.37 ;
      RECT 19.755 8.01 20.005 8.37 ;
      RECT 20.005 8.01 21.025 8.18 ;
      RECT 21.665 8.01 22.685 8.18 ;
      RECT 22.685 8.01 22.935 8.37 ;
      RECT 28.015 8.01 28.265 8.37 ;
      RECT 28.265 8.01 29.285 8.18 ;
      RECT 4.74 8.09 4.91 8.42 ;
      RECT 13 8.09 13.17 8.42 ;
      RECT 21.26 8.09 21.43 8.42 ;
      RECT 29.52 8.09 29.69 8.42 ;
      RECT 2.705 8.2 3.235 8.37 ;
      RECT 6.415 8.2 6.945 8.37 ;
      RECT 10.965 8.2 11.495 8.37 ;
      RECT 14.675 8.2 15.205 8.37 ;
      RECT 19.225 8.2 19.755 8.37 ;
      RECT 22.935 8.2 23.465 8.37 ;
      RECT 27.485 8.2 28.015 8.37 ;
      RECT 1.015 8.44 1.345 8.61 ;
      RECT 2.175 8.44 2.505 8.61 ;
      RECT 4.175 8.44 4.505 8.61 ;
      RECT 5.145 8.44 5.475 8.61 ;
      RECT 7.145 8.44 7.475 8.61 ;
      RECT 8.305 8.44 8.635 8.61 ;
      RECT 9.275 8.44 9.605 8.61 ;
      RECT 10.435 8.44 10.765 8.61 ;
      RECT 12.435 8.44 12.765 8.61 ;
      RECT 13.405 8.44 13.735 8.61 ;
      RECT 15.405 8.44 15.735 8.61 ;
      RECT 16.565 8.44 16.895 8.61 ;
      RECT 17.535 8.44 17.865 8.61 ;
      RECT 18.695 8.44 19.025 8.61 ;
      RECT 20.695 8.44 21.025 8.61 ;
      RECT 21.665 8.44 21.995 8.61 ;
      RECT 23.665 8.44 23.995 8.61 ;
      RECT 24.825 8.44 25.155 8.61 ;
      RECT 25.795 8.44 26.125 8.61 ;
      RECT 26.955 8.44 27.285 8.61 ;
      RECT 28.955 8.44 29.285 8.61 ;
      RECT 0.53 8.98 1.56 9.15 ;
      RECT 3.785 8.98 4.4 9.15 ;
      RECT 5.25 8.98 5.865 9.15 ;
      RECT 8.09 8.98 9.82 9.15 ;
      RECT 12.045 8.98 12.66 9.15 ;
      RECT 13.51 8.98 14.125 9.15 ;
      RECT 16.35 8.98 18.08 9.15 ;
      RECT 20.305 8.98 20.92 9.15 ;
      RECT 21.77 8.98 22.385 9.15 ;
      RECT 24.61 8.98 26.34 9.15 ;
      RECT 28.565 8.98 29.18 9.15 ;
      RECT 2.175 9.52 3.565 9.69 ;
      RECT 6.085 9.52 7.475 9.69 ;
      RECT 10.435 9.52 11.825 9.69 ;
      RECT 14.345 9.52 15.735 9.69 ;
      RECT 18.695 9.52 20.085 9.69 ;
      RECT 22.605 9.52 23.995 9.69 ;
      RECT 26.955 9.52 28.345 9.69 ;
      RECT 6.445 10.545 7.115 10.715 ;
      RECT 7.965 10.545 9.945 10.715 ;
      RECT 10.795 10.545 11.465 10.715 ;
      RECT 14.705 10.545 15.375 10.715 ;
      RECT 16.225 10.545 18.205 10.715 ;
      RECT 19.055 10.545 19.725 10.715 ;
      RECT 22.965 10.545 23.635 10.715 ;
      RECT 24.485 10.545 25.64 10.715 ;
      RECT 7.445 10.885 7.775 11.055 ;
      RECT 10.135 10.885 10.465 11.055 ;
      RECT 15.705 10.885 16.035 11.055 ;
      RECT 18.395 10.885 18.725 11.055 ;
      RECT 23.965 10.885 24.295 11.055 ;
      RECT 6.445 11.225 8.635 11.395 ;
      RECT 9.275 11.225 11.465 11.395 ;
      RECT 14.705 11.225 16.895 11.395 ;
      RECT 17.535 11.225 19.725 11.395 ;
      RECT 22.965 11.225 25.155 11.395 ;
      RECT 5.165 11.905 5.835 12.075 ;
      RECT 6.445 11.905 7.115 12.075 ;
      RECT 7.965 11.905 9.945 12.075 ;
      RECT 10.795 11.905 11.465 12.075 ;
      RECT 12.075 11.905 12.745 12.075 ;
      RECT 13.425 11.905 14.095 12.075 ;
      RECT 14.705 11.905 15.375 12.075 ;
      RECT 16.225 11.905 18.205 12.075 ;
      RECT 19.055 11.905 19.725 12.075 ;
      RECT 20.335 11.905 21.005 12.075 ;
      RECT 21.685 11.905 22.355 12.075 ;
      RECT 22.965 11.905 23.635 12.075 ;
      RECT 24.485 11.905 25.64 12.075 ;
      RECT 4.66 12.245 4.99 12.415 ;
      RECT 12.92 12.245 13.25 12.415 ;
      RECT 21.18 12.245 21.51 12.415 ;
      RECT 6.445 12.585 7.525 12.755 ;
      RECT 7.525 12.585 7.695 13.435 ;
      RECT 10.215 12.585 10.385 13.435 ;
      RECT 10.385 12.585 11.465 12.755 ;
      RECT 14.705 12.585 15.785 12.755 ;
      RECT 15.785 12.585 15.955 13.435 ;
      RECT 18.475 12.585 18.645 13.435 ;
      RECT 18.645 12.585 19.725 12.755 ;
      RECT 22.965 12.585 24.045 12.755 ;
      RECT 24.045 12.585 24.215 13.435 ;
      RECT 5.165 13.265 5.945 13.435 ;
      RECT 6.445 13.265 7.115 13.435 ;
      RECT 7.695 13.265 8.635 13.435 ;
      RECT 9.275 13.265 10.215 13.435 ;
      RECT 10.795 13.265 11.465 13.435 ;
      RECT 11.965 13.265 12.745 13.435 ;
      RECT 13.425 13.265 14.205 13.435 ;
      RECT 14.705 13.265 15.375 13.435 ;
      RECT 15.955 13.265 16.895 13.435 ;
      RECT 17.535 13.265 18.475 13.435 ;
      RECT 19.055 13.265 19.725 13.435 ;
      RECT 20.225 13.265 21.005 13.435 ;
      RECT 21.685 13.265 22.465 13.435 ;
      RECT 22.965 13.265 23.635 13.435 ;
      RECT 24.215 13.265 25.155 13.435 ;
      RECT 7.445 13.605 7.775 13.775 ;
      RECT 10.135 13.605 10.465 13.775 ;
      RECT 15.705 13.605 16.035 13.775 ;
      RECT 18.395 13.605 18.725 13.775 ;
      RECT 23.965 13.605 24.295 13.775 ;
      RECT 4.66 14.025 4.99 14.195 ;
      RECT 12.92 14.025 13.25 14.195 ;
      RECT 21.18 14.025 21.51 14.195 ;
      RECT 7.445 14.165 7.525 14.335 ;
      RECT 7.525 14.165 7.695 15.235 ;
      RECT 7.695 14.165 7.775 14.335 ;
      RECT 10.135 14.165 10.215 14.335 ;
      RECT 10.215 14.165 10.385 15.235 ;
      RECT 10.385 14.165 10.465 14.335 ;
      RECT 15.705 14.165 15.785 14.335 ;
      RECT 15.785 14.165 15.955 15.235 ;
      RECT 15.955 14.165 16.035 14.335 ;
      RECT 18.395 14.165 18.475 14.335 ;
      RECT 18.475 14.165 18.645 15.235 ;
      RECT 18.645 14.165 18.725 14.335 ;
      RECT 23.965 14.165 24.045 14.335 ;
      RECT 24.045 14.165 24.215 15.235 ;
      RECT 24.215 14.165 24.295 14.335 ;
      RECT 5.165 14.505 7.115 14.675 ;
      RECT 10.795 14.505 12.745 14.675 ;
      RECT 13.425 14.505 15.375 14.675 ;
      RECT 19.055 14.505 21.005 14.675 ;
      RECT 21.685 14.505 23.635 14.675 ;
      RECT 6.445 15.065 7.525 15.235 ;
      RECT 7.695 15.065 8.635 15.235 ;
      RECT 9.275 15.065 10.215 15.235 ;
      RECT 10.385 15.065 11.465 15.235 ;
      RECT 14.705 15.065 15.785 15.235 ;
      RECT 15.955 15.065 16.895 15.235 ;
      RECT 17.535 15.065 18.475 15.235 ;
      RECT 18.645 15.065 19.725 15.235 ;
      RECT 22.965 15.065 24.045 15.235 ;
      RECT 24.215 15.065 25.155 15.235 ;
      RECT 4.66 15.405 4.99 15.575 ;
      RECT 12.92 15.405 13.25 15.575 ;
      RECT 21.18 15.405 21.51 15.575 ;
      RECT 6.445 15.745 7.115 15.915 ;
      RECT 7.965 15.745 9.945 15.915 ;
      RECT 10.795 15.745 11.465 15.915 ;
      RECT 14.705 15.745 15.375 15.915 ;
      RECT 16.225 15.745 18.205 15.915 ;
      RECT 19.055 15.745 19.725 15.915 ;
      RECT 22.965 15.745 23.635 15.915 ;
      RECT 24.485 15.745 25.64 15.915 ;
      RECT 5.97 16.085 6.3 16.255 ;
      RECT 11.61 16.085 11.94 16.255 ;
      RECT 14.23 16.085 14.56 16.255 ;
      RECT 19.87 16.085 20.2 16.255 ;
      RECT 22.49 16.085 22.82 16.255 ;
      RECT 6.445 16.425 8.635 16.595 ;
      RECT 9.275 16.425 11.465 16.595 ;
      RECT 14.705 16.425 16.895 16.595 ;
      RECT 17.535 16.425 19.725 16.595 ;
      RECT 22.965 16.425 25.155 16.595 ;
      RECT 0.335 17.005 29.965 17.175 ;
    LAYER met1 ;
      RECT 0.135 0.135 0.365 17.205 ;
      RECT 0.365 0.135 29.935 0.365 ;
      RECT 29.935 0.135 30.165 17.205 ;
      RECT 5.195 0.505 5.425 4.84 ;
      RECT 5.665 0.505 5.895 13.495 ;
      RECT 6.135 0.505 6.365 10.375 ;
      RECT 7.195 0.505 7.425 10.375 ;
      RECT 8.355 0.505 8.585 4.84 ;
      RECT 9.325 0.505 9.555 4.84 ;
      RECT 10.485 0.505 10.715 10.375 ;
      RECT 11.545 0.505 11.775 10.375 ;
      RECT 12.015 0.505 12.245 13.495 ;
      RECT 12.485 0.505 12.715 4.84 ;
      RECT 13.455 0.505 13.685 4.84 ;
      RECT 13.925 0.505 14.155 13.495 ;
      RECT 14.395 0.505 14.625 10.375 ;
      RECT 15.455 0.505 15.685 10.375 ;
      RECT 16.615 0.505 16.845 4.84 ;
      RECT 17.585 0.505 17.815 4.84 ;
      RECT 18.745 0.505 18.975 10.375 ;
      RECT 19.805 0.505 20.035 10.375 ;
      RECT 20.275 0.505 20.505 13.495 ;
      RECT 20.745 0.505 20.975 4.84 ;
      RECT 21.715 0.505 21.945 4.84 ;
      RECT 22.185 0.505 22.415 13.495 ;
      RECT 22.655 0.505 22.885 10.375 ;
      RECT 23.715 0.505 23.945 10.375 ;
      RECT 24.875 0.505 25.105 4.84 ;
      RECT 2.6 0.565 2.92 0.825 ;
      RECT 27.38 0.565 27.7 0.825 ;
      RECT 1.065 2.005 1.295 10.145 ;
      RECT 2.225 2.005 2.455 10.145 ;
      RECT 3.285 2.005 3.515 10.145 ;
      RECT 3.755 2.005 3.985 10.145 ;
      RECT 4.225 2.005 4.455 10.145 ;
      RECT 25.845 2.005 26.075 10.145 ;
      RECT 27.005 2.005 27.235 10.145 ;
      RECT 28.065 2.005 28.295 10.145 ;
      RECT 28.535 2.005 28.765 10.145 ;
      RECT 29.005 2.005 29.235 10.145 ;
      RECT 2.21 2.385 2.225 2.705 ;
      RECT 2.455 2.385 2.47 2.705 ;
      RECT 3.27 2.385 3.285 2.705 ;
      RECT 3.515 2.385 3.53 2.705 ;
      RECT 6.12 2.385 6.135 2.705 ;
      RECT 6.365 2.385 6.38 2.705 ;
      RECT 7.18 2.385 7.195 2.705 ;
      RECT 7.425 2.385 7.44 2.705 ;
      RECT 10.47 2.385 10.485 2.705 ;
      RECT 10.715 2.385 10.73 2.705 ;
      RECT 11.53 2.385 11.545 2.705 ;
      RECT 11.775 2.385 11.79 2.705 ;
      RECT 14.38 2.385 14.395 2.705 ;
      RECT 14.625 2.385 14.64 2.705 ;
      RECT 15.44 2.385 15.455 2.705 ;
      RECT 15.685 2.385 15.7 2.705 ;
      RECT 18.73 2.385 18.745 2.705 ;
      RECT 18.975 2.385 18.99 2.705 ;
      RECT 19.79 2.385 19.805 2.705 ;
      RECT 20.035 2.385 20.05 2.705 ;
      RECT 22.64 2.385 22.655 2.705 ;
      RECT 22.885 2.385 22.9 2.705 ;
      RECT 23.7 2.385 23.715 2.705 ;
      RECT 23.945 2.385 23.96 2.705 ;
      RECT 26.99 2.385 27.005 2.705 ;
      RECT 27.235 2.385 27.25 2.705 ;
      RECT 28.05 2.385 28.065 2.705 ;
      RECT 28.295 2.385 28.31 2.705 ;
      RECT 3.74 2.925 3.755 3.245 ;
      RECT 3.985 2.925 4 3.245 ;
      RECT 5.65 2.925 5.665 3.245 ;
      RECT 5.895 2.925 5.91 3.245 ;
      RECT 12 2.925 12.015 3.245 ;
      RECT 12.245 2.925 12.26 3.245 ;
      RECT 13.91 2.925 13.925 3.245 ;
      RECT 14.155 2.925 14.17 3.245 ;
      RECT 20.26 2.925 20.275 3.245 ;
      RECT 20.505 2.925 20.52 3.245 ;
      RECT 22.17 2.925 22.185 3.245 ;
      RECT 22.415 2.925 22.43 3.245 ;
      RECT 28.52 2.925 28.535 3.245 ;
      RECT 28.765 2.925 28.78 3.245 ;
      RECT 0.09 2.955 0.135 3.215 ;
      RECT 0.365 2.955 0.855 3.215 ;
      RECT 8.795 2.955 9.115 3.215 ;
      RECT 17.055 2.955 17.375 3.215 ;
      RECT 25.315 2.955 25.635 3.215 ;
      RECT 29.605 2.955 29.935 3.215 ;
      RECT 30.165 2.955 30.21 3.215 ;
      RECT 0.55 3.76 0.84 4.08 ;
      RECT 8.81 3.76 9.1 4.08 ;
      RECT 17.07 3.76 17.36 4.08 ;
      RECT 25.33 3.76 25.62 4.08 ;
      RECT 3.71 3.79 3.755 4.05 ;
      RECT 3.985 3.79 4.03 4.05 ;
      RECT 5.62 3.79 5.665 4.05 ;
      RECT 5.895 3.79 5.94 4.05 ;
      RECT 11.97 3.79 12.015 4.05 ;
      RECT 12.245 3.79 12.29 4.05 ;
      RECT 13.88 3.79 13.925 4.05 ;
      RECT 14.155 3.79 14.2 4.05 ;
      RECT 20.23 3.79 20.275 4.05 ;
      RECT 20.505 3.79 20.55 4.05 ;
      RECT 22.14 3.79 22.185 4.05 ;
      RECT 22.415 3.79 22.46 4.05 ;
      RECT 28.49 3.79 28.535 4.05 ;
      RECT 28.765 3.79 28.81 4.05 ;
      RECT 4.68 4.175 4.97 4.495 ;
      RECT 12.94 4.175 13.23 4.495 ;
      RECT 21.2 4.175 21.49 4.495 ;
      RECT 29.46 4.175 29.75 4.495 ;
      RECT 3.71 4.205 3.755 4.465 ;
      RECT 3.985 4.205 4.03 4.465 ;
      RECT 5.62 4.205 5.665 4.465 ;
      RECT 5.895 4.205 5.94 4.465 ;
      RECT 11.97 4.205 12.015 4.465 ;
      RECT 12.245 4.205 12.29 4.465 ;
      RECT 13.88 4.205 13.925 4.465 ;
      RECT 14.155 4.205 14.2 4.465 ;
      RECT 20.23 4.205 20.275 4.465 ;
      RECT 20.505 4.205 20.55 4.465 ;
      RECT 22.14 4.205 22.185 4.465 ;
      RECT 22.415 4.205 22.46 4.465 ;
      RECT 28.49 4.205 28.535 4.465 ;
      RECT 28.765 4.205 28.81 4.465 ;
      RECT 1.295 4.605 2.225 7.545 ;
      RECT 3.985 4.605 4.225 7.545 ;
      RECT 26.075 4.605 27.005 7.545 ;
      RECT 28.765 4.605 29.005 7.545 ;
      RECT 4.68 4.715 4.97 5.035 ;
      RECT 12.94 4.715 13.23 5.035 ;
      RECT 21.2 4.715 21.49 5.035 ;
      RECT 29.46 4.715 29.75 5.035 ;
      RECT 0.55 5.13 0.84 5.45 ;
      RECT 8.81 5.13 9.1 5.45 ;
      RECT 17.07 5.13 17.36 5.45 ;
      RECT 25.33 5.13 25.62 5.45 ;
      RECT 5.195 5.35 5.425 14.735 ;
      RECT 8.355 5.35 8.585 11.455 ;
      RECT 9.325 5.35 9.555 11.455 ;
      RECT 12.485 5.35 12.715 14.735 ;
      RECT 13.455 5.35 13.685 14.735 ;
      RECT 16.615 5.35 16.845 11.455 ;
      RECT 17.585 5.35 17.815 11.455 ;
      RECT 20.745 5.35 20.975 14.735 ;
      RECT 21.715 5.35 21.945 14.735 ;
      RECT 24.875 5.35 25.105 11.455 ;
      RECT 0.55 5.72 0.84 6.04 ;
      RECT 8.81 5.72 9.1 6.04 ;
      RECT 17.07 5.72 17.36 6.04 ;
      RECT 25.33 5.72 25.62 6.04 ;
      RECT 4.68 6.135 4.97 6.455 ;
      RECT 12.94 6.135 13.23 6.455 ;
      RECT 21.2 6.135 21.49 6.455 ;
      RECT 29.46 6.135 29.75 6.455 ;
      RECT 4.68 6.675 4.97 6.995 ;
      RECT 12.94 6.675 13.23 6.995 ;
      RECT 21.2 6.675 21.49 6.995 ;
      RECT 29.46 6.675 29.75 6.995 ;
      RECT 0.55 7.09 0.84 7.41 ;
      RECT 8.81 7.09 9.1 7.41 ;
      RECT 17.07 7.09 17.36 7.41 ;
      RECT 25.33 7.09 25.62 7.41 ;
      RECT 0.55 7.68 0.84 8 ;
      RECT 8.81 7.68 9.1 8 ;
      RECT 17.07 7.68 17.36 8 ;
      RECT 25.33 7.68 25.62 8 ;
      RECT 3.71 7.71 3.755 7.97 ;
      RECT 3.985 7.71 4.03 7.97 ;
      RECT 5.62 7.71 5.665 7.97 ;
      RECT 5.895 7.71 5.94 7.97 ;
      RECT 11.97 7.71 12.015 7.97 ;
      RECT 12.245 7.71 12.29 7.97 ;
      RECT 13.88 7.71 13.925 7.97 ;
      RECT 14.155 7.71 14.2 7.97 ;
      RECT 20.23 7.71 20.275 7.97 ;
      RECT 20.505 7.71 20.55 7.97 ;
      RECT 22.14 7.71 22.185 7.97 ;
      RECT 22.415 7.71 22.46 7.97 ;
      RECT 28.49 7.71 28.535 7.97 ;
      RECT 28.765 7.71 28.81 7.97 ;
      RECT 4.68 8.095 4.97 8.415 ;
      RECT 12.94 8.095 13.23 8.415 ;
      RECT 21.2 8.095 21.49 8.415 ;
      RECT 29.46 8.095 29.75 8.415 ;
      RECT 3.71 8.125 3.755 8.385 ;
      RECT 3.985 8.125 4.03 8.385 ;
      RECT 5.62 8.125 5.665 8.385 ;
      RECT 5.895 8.125 5.94 8.385 ;
      RECT 11.97 8.125 12.015 8.385 ;
      RECT 12.245 8.125 12.29 8.385 ;
      RECT 13.88 8.125 13.925 8.385 ;
      RECT 14.155 8.125 14.2 8.385 ;
      RECT 20.23 8.125 20.275 8.385 ;
      RECT 20.505 8.125 20.55 8.385 ;
      RECT 22.14 8.125 22.185 8.385 ;
      RECT 22.415 8.125 22.46 8.385 ;
      RECT 28.49 8.125 28.535 8.385 ;
      RECT 28.765 8.125 28.81 8.385 ;
      RECT 3.74 8.905 3.755 9.225 ;
      RECT 3.985 8.905 4 9.225 ;
      RECT 5.65 8.905 5.665 9.225 ;
      RECT 5.895 8.905 5.91 9.225 ;
      RECT 12 8.905 12.015 9.225 ;
      RECT 12.245 8.905 12.26 9.225 ;
      RECT 13.91 8.905 13.925 9.225 ;
      RECT 14.155 8.905 14.17 9.225 ;
      RECT 20.26 8.905 20.275 9.225 ;
      RECT 20.505 8.905 20.52 9.225 ;
      RECT 22.17 8.905 22.185 9.225 ;
      RECT 22.415 8.905 22.43 9.225 ;
      RECT 28.52 8.905 28.535 9.225 ;
      RECT 28.765 8.905 28.78 9.225 ;
      RECT 0.09 8.935 0.135 9.195 ;
      RECT 0.365 8.935 0.855 9.195 ;
      RECT 8.795 8.935 9.115 9.195 ;
      RECT 17.055 8.935 17.375 9.195 ;
      RECT 25.315 8.935 25.635 9.195 ;
      RECT 29.605 8.935 29.935 9.195 ;
      RECT 30.165 8.935 30.21 9.195 ;
      RECT 2.21 9.445 2.225 9.765 ;
      RECT 2.455 9.445 2.47 9.765 ;
      RECT 3.27 9.445 3.285 9.765 ;
      RECT 3.515 9.445 3.53 9.765 ;
      RECT 6.12 9.445 6.135 9.765 ;
      RECT 6.365 9.445 6.38 9.765 ;
      RECT 7.18 9.445 7.195 9.765 ;
      RECT 7.425 9.445 7.44 9.765 ;
      RECT 10.47 9.445 10.485 9.765 ;
      RECT 10.715 9.445 10.73 9.765 ;
      RECT 11.53 9.445 11.545 9.765 ;
      RECT 11.775 9.445 11.79 9.765 ;
      RECT 14.38 9.445 14.395 9.765 ;
      RECT 14.625 9.445 14.64 9.765 ;
      RECT 15.44 9.445 15.455 9.765 ;
      RECT 15.685 9.445 15.7 9.765 ;
      RECT 18.73 9.445 18.745 9.765 ;
      RECT 18.975 9.445 18.99 9.765 ;
      RECT 19.79 9.445 19.805 9.765 ;
      RECT 20.035 9.445 20.05 9.765 ;
      RECT 22.64 9.445 22.655 9.765 ;
      RECT 22.885 9.445 22.9 9.765 ;
      RECT 23.7 9.445 23.715 9.765 ;
      RECT 23.945 9.445 23.96 9.765 ;
      RECT 26.99 9.445 27.005 9.765 ;
      RECT 27.235 9.445 27.25 9.765 ;
      RECT 28.05 9.445 28.065 9.765 ;
      RECT 28.295 9.445 28.31 9.765 ;
      RECT 6.365 10.145 6.665 10.375 ;
      RECT 6.665 10.145 6.895 15.975 ;
      RECT 6.895 10.145 7.195 10.375 ;
      RECT 10.715 10.145 11.015 10.375 ;
      RECT 11.015 10.145 11.245 15.975 ;
      RECT 11.245 10.145 11.545 10.375 ;
      RECT 14.625 10.145 14.925 10.375 ;
      RECT 14.925 10.145 15.155 15.975 ;
      RECT 15.155 10.145 15.455 10.375 ;
      RECT 18.975 10.145 19.275 10.375 ;
      RECT 19.275 10.145 19.505 15.975 ;
      RECT 19.505 10.145 19.805 10.375 ;
      RECT 22.885 10.145 23.185 10.375 ;
      RECT 23.185 10.145 23.415 15.975 ;
      RECT 23.415 10.145 23.715 10.375 ;
      RECT 8.84 10.485 9.07 15.975 ;
      RECT 17.1 10.485 17.33 15.975 ;
      RECT 25.36 10.485 25.59 15.975 ;
      RECT 7.495 10.825 7.725 12.815 ;
      RECT 10.185 10.825 10.415 12.815 ;
      RECT 15.755 10.825 15.985 12.815 ;
      RECT 18.445 10.825 18.675 12.815 ;
      RECT 24.015 10.825 24.245 12.815 ;
      RECT 5.62 10.84 5.665 11.1 ;
      RECT 5.895 10.84 5.94 11.1 ;
      RECT 8.795 10.84 8.84 11.1 ;
      RECT 9.07 10.84 9.115 11.1 ;
      RECT 11.97 10.84 12.015 11.1 ;
      RECT 12.245 10.84 12.29 11.1 ;
      RECT 13.88 10.84 13.925 11.1 ;
      RECT 14.155 10.84 14.2 11.1 ;
      RECT 17.055 10.84 17.1 11.1 ;
      RECT 17.33 10.84 17.375 11.1 ;
      RECT 20.23 10.84 20.275 11.1 ;
      RECT 20.505 10.84 20.55 11.1 ;
      RECT 22.14 10.84 22.185 11.1 ;
      RECT 22.415 10.84 22.46 11.1 ;
      RECT 25.315 10.84 25.36 11.1 ;
      RECT 25.59 10.84 25.635 11.1 ;
      RECT 4.71 12.185 4.94 15.635 ;
      RECT 12.97 12.185 13.2 15.635 ;
      RECT 21.23 12.185 21.46 15.635 ;
      RECT 4.695 13.36 4.71 13.68 ;
      RECT 4.94 13.36 4.955 13.68 ;
      RECT 12.955 13.36 12.97 13.68 ;
      RECT 13.2 13.36 13.215 13.68 ;
      RECT 21.215 13.36 21.23 13.68 ;
      RECT 21.46 13.36 21.475 13.68 ;
      RECT 7.495 13.545 7.725 16.655 ;
      RECT 10.185 13.545 10.415 16.655 ;
      RECT 15.755 13.545 15.985 16.655 ;
      RECT 18.445 13.545 18.675 16.655 ;
      RECT 24.015 13.545 24.245 16.655 ;
      RECT 0.365 16.975 29.935 17.205 ;
    LAYER met2 ;
      RECT 0.52 0.565 30.3 0.825 ;
      RECT 0 2.415 0.077 2.675 ;
      RECT 0.617 2.415 30.3 2.675 ;
      RECT 0 2.955 0.077 3.215 ;
      RECT 0.617 2.955 30.3 3.215 ;
      RECT 0 3.79 30.3 4.05 ;
      RECT 0 4.205 30.3 4.465 ;
      RECT 0.52 4.745 30.3 5.005 ;
      RECT 0.52 5.16 30.3 5.42 ;
      RECT 0.52 5.75 30.3 6.01 ;
      RECT 0.52 6.165 30.3 6.425 ;
      RECT 0.52 6.705 30.3 6.965 ;
      RECT 0.52 7.12 30.3 7.38 ;
      RECT 0 7.71 30.3 7.97 ;
      RECT 0 8.125 30.3 8.385 ;
      RECT 0 8.935 30.3 9.195 ;
      RECT 0 9.475 30.3 9.735 ;
      RECT 5.62 10.84 12.29 11.1 ;
      RECT 13.88 10.84 20.55 11.1 ;
      RECT 22.14 10.84 25.635 11.1 ;
      RECT 4.695 13.36 4.955 13.39 ;
      RECT 12.955 13.36 13.215 13.39 ;
      RECT 21.215 13.36 21.475 13.39 ;
      RECT 0.52 13.39 30.3 13.65 ;
      RECT 4.695 13.65 4.955 13.68 ;
      RECT 12.955 13.65 13.215 13.68 ;
      RECT 21.215 13.65 21.475 13.68 ;
  END
END array_3x5_5t_min

END LIBRARY
