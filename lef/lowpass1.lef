VERSION 5.8 ; 
MACRO lowpass1 ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 210.120 BY 104.620 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal3 ;
                RECT 9.995 36.380 194.805 36.780 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal3 ;
                RECT 0.555 43.580 187.925 43.980 ; 
        END 
    END VSS 
    PIN IIN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 18.745 26.780 95.545 27.180 ; 
        END 
    END IIN 
    PIN IOUT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 31.695 27.580 33.695 27.980 ; 
        END 
    END IOUT 
    PIN IF1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 176.905 28.380 207.225 28.780 ; 
        END 
    END IF1 
    PIN IF2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 17.225 41.180 47.545 41.580 ; 
        END 
    END IF2 
    PIN IF3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 58.175 39.580 105.745 39.980 ; 
        END 
    END IF3 
    OBS 
        LAYER Metal1 ;
            RECT 3.190 9.270 3.590 9.670 ; 
            RECT 1.600 0.855 1.800 8.935 ; 
            RECT 4.980 0.855 5.180 8.935 ; 
            RECT 1.500 4.695 1.900 5.095 ; 
            RECT 4.880 4.695 5.280 5.095 ; 
            RECT 0.600 0.720 0.800 9.140 ; 
            RECT 0.500 4.695 0.900 5.095 ; 
            RECT 9.770 9.270 10.170 9.670 ; 
            RECT 8.180 0.855 8.380 8.935 ; 
            RECT 11.560 0.855 11.760 8.935 ; 
            RECT 8.080 4.695 8.480 5.095 ; 
            RECT 11.460 4.695 11.860 5.095 ; 
            RECT 7.180 0.720 7.380 9.140 ; 
            RECT 7.080 4.695 7.480 5.095 ; 
            RECT 18.690 11.480 19.090 11.880 ; 
            RECT 17.100 3.065 17.300 11.145 ; 
            RECT 20.480 3.065 20.680 11.145 ; 
            RECT 17.000 6.905 17.400 7.305 ; 
            RECT 20.380 6.905 20.780 7.305 ; 
            RECT 16.100 2.930 16.300 11.350 ; 
            RECT 16.000 6.905 16.400 7.305 ; 
            RECT 16.200 7.005 17.200 7.205 ; 
            RECT 15.060 2.590 15.260 11.690 ; 
            RECT 14.960 6.905 15.360 7.305 ; 
            RECT 29.950 11.480 30.350 11.880 ; 
            RECT 28.360 3.065 28.560 11.145 ; 
            RECT 31.740 3.065 31.940 11.145 ; 
            RECT 28.260 6.905 28.660 7.305 ; 
            RECT 31.640 6.905 32.040 7.305 ; 
            RECT 27.360 2.930 27.560 11.350 ; 
            RECT 27.260 6.905 27.660 7.305 ; 
            RECT 27.460 7.005 28.460 7.205 ; 
            RECT 26.320 2.590 26.520 11.690 ; 
            RECT 26.220 6.905 26.620 7.305 ; 
            RECT 44.710 3.980 45.110 4.380 ; 
            RECT 39.620 3.055 39.820 3.655 ; 
            RECT 50.000 3.055 50.200 3.655 ; 
            RECT 39.520 3.155 39.920 3.555 ; 
            RECT 49.900 3.155 50.300 3.555 ; 
            RECT 38.620 2.920 38.820 3.860 ; 
            RECT 38.520 3.155 38.920 3.555 ; 
            RECT 38.720 3.255 39.720 3.455 ; 
            RECT 37.580 2.580 37.780 4.200 ; 
            RECT 37.480 3.155 37.880 3.555 ; 
            RECT 62.970 3.980 63.370 4.380 ; 
            RECT 57.880 3.055 58.080 3.655 ; 
            RECT 68.260 3.055 68.460 3.655 ; 
            RECT 57.780 3.155 58.180 3.555 ; 
            RECT 68.160 3.155 68.560 3.555 ; 
            RECT 56.880 2.920 57.080 3.860 ; 
            RECT 56.780 3.155 57.180 3.555 ; 
            RECT 56.980 3.255 57.980 3.455 ; 
            RECT 55.840 2.580 56.040 4.200 ; 
            RECT 55.740 3.155 56.140 3.555 ; 
            RECT 76.890 1.170 77.290 1.570 ; 
            RECT 73.800 0.715 74.000 0.975 ; 
            RECT 80.180 0.715 80.380 0.975 ; 
            RECT 73.700 0.590 74.100 0.990 ; 
            RECT 80.080 0.590 80.480 0.990 ; 
            RECT 72.800 0.780 73.000 1.380 ; 
            RECT 72.700 0.590 73.100 0.990 ; 
            RECT 86.470 1.170 86.870 1.570 ; 
            RECT 83.380 0.715 83.580 0.975 ; 
            RECT 89.760 0.715 89.960 0.975 ; 
            RECT 83.280 0.590 83.680 0.990 ; 
            RECT 89.660 0.590 90.060 0.990 ; 
            RECT 82.380 0.780 82.580 1.380 ; 
            RECT 82.280 0.590 82.680 0.990 ; 
            RECT 96.890 11.480 97.290 11.880 ; 
            RECT 95.300 3.065 95.500 11.145 ; 
            RECT 98.680 3.065 98.880 11.145 ; 
            RECT 95.200 6.905 95.600 7.305 ; 
            RECT 98.580 6.905 98.980 7.305 ; 
            RECT 94.300 2.930 94.500 11.350 ; 
            RECT 94.200 6.905 94.600 7.305 ; 
            RECT 94.400 7.005 95.400 7.205 ; 
            RECT 93.260 2.590 93.460 11.690 ; 
            RECT 93.160 6.905 93.560 7.305 ; 
            RECT 108.150 11.480 108.550 11.880 ; 
            RECT 106.560 3.065 106.760 11.145 ; 
            RECT 109.940 3.065 110.140 11.145 ; 
            RECT 106.460 6.905 106.860 7.305 ; 
            RECT 109.840 6.905 110.240 7.305 ; 
            RECT 105.560 2.930 105.760 11.350 ; 
            RECT 105.460 6.905 105.860 7.305 ; 
            RECT 105.660 7.005 106.660 7.205 ; 
            RECT 104.520 2.590 104.720 11.690 ; 
            RECT 104.420 6.905 104.820 7.305 ; 
            RECT 119.410 22.980 119.810 23.380 ; 
            RECT 117.820 3.035 118.020 22.675 ; 
            RECT 121.200 3.035 121.400 22.675 ; 
            RECT 117.720 12.655 118.120 13.055 ; 
            RECT 121.100 12.655 121.500 13.055 ; 
            RECT 116.820 3.070 117.020 22.710 ; 
            RECT 116.720 12.655 117.120 13.055 ; 
            RECT 116.920 12.755 117.920 12.955 ; 
            RECT 115.780 2.560 115.980 23.220 ; 
            RECT 115.680 12.655 116.080 13.055 ; 
            RECT 130.670 16.980 131.070 17.380 ; 
            RECT 129.080 2.925 129.280 16.785 ; 
            RECT 132.460 2.925 132.660 16.785 ; 
            RECT 128.980 9.655 129.380 10.055 ; 
            RECT 132.360 9.655 132.760 10.055 ; 
            RECT 128.080 2.960 128.280 16.820 ; 
            RECT 127.980 9.655 128.380 10.055 ; 
            RECT 128.180 9.755 129.180 9.955 ; 
            RECT 127.040 2.620 127.240 17.160 ; 
            RECT 126.940 9.655 127.340 10.055 ; 
            RECT 145.430 4.980 145.830 5.380 ; 
            RECT 140.340 3.045 140.540 4.665 ; 
            RECT 150.720 3.045 150.920 4.665 ; 
            RECT 140.240 3.655 140.640 4.055 ; 
            RECT 150.620 3.655 151.020 4.055 ; 
            RECT 139.340 2.910 139.540 4.870 ; 
            RECT 139.240 3.655 139.640 4.055 ; 
            RECT 139.440 3.755 140.440 3.955 ; 
            RECT 138.300 2.570 138.500 5.210 ; 
            RECT 138.200 3.655 138.600 4.055 ; 
            RECT 157.850 9.270 158.250 9.670 ; 
            RECT 156.260 0.855 156.460 8.935 ; 
            RECT 159.640 0.855 159.840 8.935 ; 
            RECT 156.160 4.695 156.560 5.095 ; 
            RECT 159.540 4.695 159.940 5.095 ; 
            RECT 155.260 0.720 155.460 9.140 ; 
            RECT 155.160 4.695 155.560 5.095 ; 
            RECT 164.430 9.270 164.830 9.670 ; 
            RECT 162.840 0.855 163.040 8.935 ; 
            RECT 166.220 0.855 166.420 8.935 ; 
            RECT 162.740 4.695 163.140 5.095 ; 
            RECT 166.120 4.695 166.520 5.095 ; 
            RECT 161.840 0.720 162.040 9.140 ; 
            RECT 161.740 4.695 162.140 5.095 ; 
            RECT 176.850 3.980 177.250 4.380 ; 
            RECT 171.760 3.055 171.960 3.655 ; 
            RECT 182.140 3.055 182.340 3.655 ; 
            RECT 171.660 3.155 172.060 3.555 ; 
            RECT 182.040 3.155 182.440 3.555 ; 
            RECT 170.760 2.920 170.960 3.860 ; 
            RECT 170.660 3.155 171.060 3.555 ; 
            RECT 170.860 3.255 171.860 3.455 ; 
            RECT 169.720 2.580 169.920 4.200 ; 
            RECT 169.620 3.155 170.020 3.555 ; 
            RECT 189.270 9.270 189.670 9.670 ; 
            RECT 187.680 0.855 187.880 8.935 ; 
            RECT 191.060 0.855 191.260 8.935 ; 
            RECT 187.580 4.695 187.980 5.095 ; 
            RECT 190.960 4.695 191.360 5.095 ; 
            RECT 186.680 0.720 186.880 9.140 ; 
            RECT 186.580 4.695 186.980 5.095 ; 
            RECT 201.690 3.980 202.090 4.380 ; 
            RECT 196.600 3.055 196.800 3.655 ; 
            RECT 206.980 3.055 207.180 3.655 ; 
            RECT 196.500 3.155 196.900 3.555 ; 
            RECT 206.880 3.155 207.280 3.555 ; 
            RECT 195.600 2.920 195.800 3.860 ; 
            RECT 195.500 3.155 195.900 3.555 ; 
            RECT 195.700 3.255 196.700 3.455 ; 
            RECT 194.560 2.580 194.760 4.200 ; 
            RECT 194.460 3.155 194.860 3.555 ; 
            RECT 4.750 45.480 5.150 45.880 ; 
            RECT 3.160 46.215 3.360 54.295 ; 
            RECT 6.540 46.215 6.740 54.295 ; 
            RECT 3.060 50.055 3.460 50.455 ; 
            RECT 6.440 50.055 6.840 50.455 ; 
            RECT 2.160 46.010 2.360 54.430 ; 
            RECT 2.060 50.055 2.460 50.455 ; 
            RECT 17.170 47.380 17.570 47.780 ; 
            RECT 12.080 48.105 12.280 48.705 ; 
            RECT 22.460 48.105 22.660 48.705 ; 
            RECT 11.980 48.205 12.380 48.605 ; 
            RECT 22.360 48.205 22.760 48.605 ; 
            RECT 11.080 47.900 11.280 48.840 ; 
            RECT 10.980 48.205 11.380 48.605 ; 
            RECT 11.180 48.305 12.180 48.505 ; 
            RECT 10.040 47.560 10.240 49.180 ; 
            RECT 9.940 48.205 10.340 48.605 ; 
            RECT 29.590 45.480 29.990 45.880 ; 
            RECT 28.000 46.215 28.200 54.295 ; 
            RECT 31.380 46.215 31.580 54.295 ; 
            RECT 27.900 50.055 28.300 50.455 ; 
            RECT 31.280 50.055 31.680 50.455 ; 
            RECT 27.000 46.010 27.200 54.430 ; 
            RECT 26.900 50.055 27.300 50.455 ; 
            RECT 42.010 47.380 42.410 47.780 ; 
            RECT 36.920 48.105 37.120 48.705 ; 
            RECT 47.300 48.105 47.500 48.705 ; 
            RECT 36.820 48.205 37.220 48.605 ; 
            RECT 47.200 48.205 47.600 48.605 ; 
            RECT 35.920 47.900 36.120 48.840 ; 
            RECT 35.820 48.205 36.220 48.605 ; 
            RECT 36.020 48.305 37.020 48.505 ; 
            RECT 34.880 47.560 35.080 49.180 ; 
            RECT 34.780 48.205 35.180 48.605 ; 
            RECT 58.120 45.480 58.520 45.880 ; 
            RECT 53.030 46.155 53.230 51.855 ; 
            RECT 63.410 46.155 63.610 51.855 ; 
            RECT 52.930 48.805 53.330 49.205 ; 
            RECT 63.310 48.805 63.710 49.205 ; 
            RECT 52.030 46.120 52.230 51.820 ; 
            RECT 51.930 48.805 52.330 49.205 ; 
            RECT 72.150 45.480 72.550 45.880 ; 
            RECT 67.060 46.155 67.260 51.855 ; 
            RECT 77.440 46.155 77.640 51.855 ; 
            RECT 66.960 48.805 67.360 49.205 ; 
            RECT 77.340 48.805 77.740 49.205 ; 
            RECT 66.060 46.120 66.260 51.820 ; 
            RECT 65.960 48.805 66.360 49.205 ; 
            RECT 86.180 45.480 86.580 45.880 ; 
            RECT 81.090 46.155 81.290 51.855 ; 
            RECT 91.470 46.155 91.670 51.855 ; 
            RECT 80.990 48.805 81.390 49.205 ; 
            RECT 91.370 48.805 91.770 49.205 ; 
            RECT 80.090 46.120 80.290 51.820 ; 
            RECT 79.990 48.805 80.390 49.205 ; 
            RECT 100.210 45.480 100.610 45.880 ; 
            RECT 95.120 46.155 95.320 51.855 ; 
            RECT 105.500 46.155 105.700 51.855 ; 
            RECT 95.020 48.805 95.420 49.205 ; 
            RECT 105.400 48.805 105.800 49.205 ; 
            RECT 94.120 46.120 94.320 51.820 ; 
            RECT 94.020 48.805 94.420 49.205 ; 
            RECT 110.240 45.480 110.640 45.880 ; 
            RECT 109.150 46.195 109.350 47.815 ; 
            RECT 111.530 46.195 111.730 47.815 ; 
            RECT 109.050 46.805 109.450 47.205 ; 
            RECT 111.430 46.805 111.830 47.205 ; 
            RECT 108.150 45.990 108.350 47.950 ; 
            RECT 108.050 46.805 108.450 47.205 ; 
            RECT 116.270 45.480 116.670 45.880 ; 
            RECT 115.180 46.195 115.380 47.815 ; 
            RECT 117.560 46.195 117.760 47.815 ; 
            RECT 115.080 46.805 115.480 47.205 ; 
            RECT 117.460 46.805 117.860 47.205 ; 
            RECT 114.180 45.990 114.380 47.950 ; 
            RECT 114.080 46.805 114.480 47.205 ; 
            RECT 174.345 45.910 174.745 46.310 ; 
            RECT 175.345 45.910 175.745 46.310 ; 
        LAYER Metal2 ;
            RECT 174.345 45.910 174.745 46.310 ; 
            RECT 175.345 45.910 175.745 46.310 ; 
            RECT 0.550 4.750 0.850 43.925 ; 
            RECT 3.240 9.325 3.540 31.925 ; 
            RECT 4.930 4.750 5.230 40.725 ; 
            RECT 1.550 4.750 1.850 43.925 ; 
            RECT 7.130 4.750 7.430 43.925 ; 
            RECT 9.820 9.325 10.120 33.525 ; 
            RECT 11.510 4.750 11.810 43.125 ; 
            RECT 8.130 4.750 8.430 43.925 ; 
            RECT 15.010 6.960 15.310 36.725 ; 
            RECT 18.740 11.535 19.040 27.125 ; 
            RECT 20.430 6.960 20.730 27.125 ; 
            RECT 17.050 6.960 17.350 40.725 ; 
            RECT 26.270 6.960 26.570 36.725 ; 
            RECT 30.000 11.535 30.300 34.325 ; 
            RECT 31.690 6.960 31.990 27.925 ; 
            RECT 28.310 6.960 28.610 43.125 ; 
            RECT 37.530 3.210 37.830 36.725 ; 
            RECT 44.760 4.035 45.060 27.125 ; 
            RECT 49.950 3.210 50.250 38.325 ; 
            RECT 39.570 3.210 39.870 31.925 ; 
            RECT 55.790 3.210 56.090 36.725 ; 
            RECT 63.020 4.035 63.320 34.325 ; 
            RECT 68.210 3.210 68.510 39.125 ; 
            RECT 57.830 3.210 58.130 33.525 ; 
            RECT 72.750 0.645 73.050 43.925 ; 
            RECT 76.940 1.225 77.240 38.325 ; 
            RECT 80.130 0.645 80.430 31.925 ; 
            RECT 73.750 0.645 74.050 43.925 ; 
            RECT 82.330 0.645 82.630 43.925 ; 
            RECT 86.520 1.225 86.820 39.125 ; 
            RECT 89.710 0.645 90.010 33.525 ; 
            RECT 83.330 0.645 83.630 43.925 ; 
            RECT 93.210 6.960 93.510 36.725 ; 
            RECT 96.940 11.535 97.240 32.725 ; 
            RECT 98.630 6.960 98.930 35.925 ; 
            RECT 95.250 6.960 95.550 27.125 ; 
            RECT 104.470 6.960 104.770 36.725 ; 
            RECT 108.200 11.535 108.500 32.725 ; 
            RECT 109.890 6.960 110.190 37.525 ; 
            RECT 106.510 6.960 106.810 34.325 ; 
            RECT 115.730 12.710 116.030 36.725 ; 
            RECT 119.460 23.035 119.760 35.125 ; 
            RECT 121.150 12.710 121.450 35.125 ; 
            RECT 117.770 12.710 118.070 35.925 ; 
            RECT 126.990 9.710 127.290 36.725 ; 
            RECT 130.720 17.035 131.020 35.125 ; 
            RECT 132.410 9.710 132.710 36.725 ; 
            RECT 129.030 9.710 129.330 37.525 ; 
            RECT 138.250 3.710 138.550 36.725 ; 
            RECT 145.480 5.035 145.780 35.125 ; 
            RECT 150.670 3.710 150.970 36.725 ; 
            RECT 140.290 3.710 140.590 32.725 ; 
            RECT 155.210 4.750 155.510 43.925 ; 
            RECT 157.900 9.325 158.200 42.325 ; 
            RECT 159.590 4.750 159.890 32.725 ; 
            RECT 156.210 4.750 156.510 43.925 ; 
            RECT 161.790 4.750 162.090 43.925 ; 
            RECT 164.480 9.325 164.780 30.325 ; 
            RECT 166.170 4.750 166.470 29.525 ; 
            RECT 162.790 4.750 163.090 43.925 ; 
            RECT 169.670 3.210 169.970 36.725 ; 
            RECT 176.900 4.035 177.200 28.725 ; 
            RECT 182.090 3.210 182.390 34.325 ; 
            RECT 171.710 3.210 172.010 29.525 ; 
            RECT 186.630 4.750 186.930 43.925 ; 
            RECT 189.320 9.325 189.620 30.325 ; 
            RECT 191.010 4.750 191.310 30.325 ; 
            RECT 187.630 4.750 187.930 43.925 ; 
            RECT 194.510 3.210 194.810 36.725 ; 
            RECT 201.740 4.035 202.040 28.725 ; 
            RECT 206.930 3.210 207.230 28.725 ; 
            RECT 196.550 3.210 196.850 30.325 ; 
            RECT 2.110 43.635 2.410 50.400 ; 
            RECT 4.800 42.035 5.100 45.825 ; 
            RECT 6.490 30.835 6.790 50.400 ; 
            RECT 3.110 43.635 3.410 50.400 ; 
            RECT 9.990 36.435 10.290 48.550 ; 
            RECT 17.220 41.235 17.520 47.725 ; 
            RECT 22.410 26.835 22.710 48.550 ; 
            RECT 12.030 30.835 12.330 48.550 ; 
            RECT 26.950 43.635 27.250 50.400 ; 
            RECT 29.640 42.035 29.940 45.825 ; 
            RECT 31.330 42.035 31.630 50.400 ; 
            RECT 27.950 43.635 28.250 50.400 ; 
            RECT 34.830 36.435 35.130 48.550 ; 
            RECT 42.060 41.235 42.360 47.725 ; 
            RECT 47.250 41.235 47.550 48.550 ; 
            RECT 36.870 42.035 37.170 48.550 ; 
            RECT 51.980 36.435 52.280 49.150 ; 
            RECT 58.170 39.635 58.470 45.825 ; 
            RECT 63.360 38.035 63.660 49.150 ; 
            RECT 52.980 36.435 53.280 49.150 ; 
            RECT 66.010 36.435 66.310 49.150 ; 
            RECT 72.200 39.635 72.500 45.825 ; 
            RECT 77.390 38.835 77.690 49.150 ; 
            RECT 67.010 36.435 67.310 49.150 ; 
            RECT 80.040 36.435 80.340 49.150 ; 
            RECT 86.230 39.635 86.530 45.825 ; 
            RECT 91.420 34.835 91.720 49.150 ; 
            RECT 81.040 36.435 81.340 49.150 ; 
            RECT 94.070 36.435 94.370 49.150 ; 
            RECT 100.260 39.635 100.560 45.825 ; 
            RECT 105.450 39.635 105.750 49.150 ; 
            RECT 95.070 36.435 95.370 49.150 ; 
            RECT 108.100 36.435 108.400 47.150 ; 
            RECT 110.290 38.035 110.590 45.825 ; 
            RECT 111.480 36.435 111.780 47.150 ; 
            RECT 109.100 36.435 109.400 47.150 ; 
            RECT 114.130 36.435 114.430 47.150 ; 
            RECT 116.320 38.835 116.620 45.825 ; 
            RECT 117.510 36.435 117.810 47.150 ; 
            RECT 115.130 36.435 115.430 47.150 ; 
            RECT 174.395 43.635 174.695 46.255 ; 
            RECT 175.395 34.035 175.695 46.255 ; 
        LAYER Metal3 ;
            RECT 174.345 45.910 174.745 46.310 ; 
            RECT 175.345 45.910 175.745 46.310 ; 
            RECT 0.555 43.635 0.845 43.925 ; 
            RECT 3.245 31.635 3.535 31.925 ; 
            RECT 4.935 40.435 5.225 40.725 ; 
            RECT 1.555 43.635 1.845 43.925 ; 
            RECT 7.135 43.635 7.425 43.925 ; 
            RECT 9.825 33.235 10.115 33.525 ; 
            RECT 11.515 42.835 11.805 43.125 ; 
            RECT 8.135 43.635 8.425 43.925 ; 
            RECT 15.015 36.435 15.305 36.725 ; 
            RECT 18.745 26.835 19.035 27.125 ; 
            RECT 20.435 26.835 20.725 27.125 ; 
            RECT 17.055 40.435 17.345 40.725 ; 
            RECT 26.275 36.435 26.565 36.725 ; 
            RECT 30.005 34.035 30.295 34.325 ; 
            RECT 31.695 27.635 31.985 27.925 ; 
            RECT 28.315 42.835 28.605 43.125 ; 
            RECT 37.535 36.435 37.825 36.725 ; 
            RECT 44.765 26.835 45.055 27.125 ; 
            RECT 49.955 38.035 50.245 38.325 ; 
            RECT 39.575 31.635 39.865 31.925 ; 
            RECT 55.795 36.435 56.085 36.725 ; 
            RECT 63.025 34.035 63.315 34.325 ; 
            RECT 68.215 38.835 68.505 39.125 ; 
            RECT 57.835 33.235 58.125 33.525 ; 
            RECT 72.755 43.635 73.045 43.925 ; 
            RECT 76.945 38.035 77.235 38.325 ; 
            RECT 80.135 31.635 80.425 31.925 ; 
            RECT 73.755 43.635 74.045 43.925 ; 
            RECT 82.335 43.635 82.625 43.925 ; 
            RECT 86.525 38.835 86.815 39.125 ; 
            RECT 89.715 33.235 90.005 33.525 ; 
            RECT 83.335 43.635 83.625 43.925 ; 
            RECT 93.215 36.435 93.505 36.725 ; 
            RECT 96.945 32.435 97.235 32.725 ; 
            RECT 98.635 35.635 98.925 35.925 ; 
            RECT 95.255 26.835 95.545 27.125 ; 
            RECT 104.475 36.435 104.765 36.725 ; 
            RECT 108.205 32.435 108.495 32.725 ; 
            RECT 109.895 37.235 110.185 37.525 ; 
            RECT 106.515 34.035 106.805 34.325 ; 
            RECT 115.735 36.435 116.025 36.725 ; 
            RECT 119.465 34.835 119.755 35.125 ; 
            RECT 121.155 34.835 121.445 35.125 ; 
            RECT 117.775 35.635 118.065 35.925 ; 
            RECT 126.995 36.435 127.285 36.725 ; 
            RECT 130.725 34.835 131.015 35.125 ; 
            RECT 132.415 36.435 132.705 36.725 ; 
            RECT 129.035 37.235 129.325 37.525 ; 
            RECT 138.255 36.435 138.545 36.725 ; 
            RECT 145.485 34.835 145.775 35.125 ; 
            RECT 150.675 36.435 150.965 36.725 ; 
            RECT 140.295 32.435 140.585 32.725 ; 
            RECT 155.215 43.635 155.505 43.925 ; 
            RECT 157.905 42.035 158.195 42.325 ; 
            RECT 159.595 32.435 159.885 32.725 ; 
            RECT 156.215 43.635 156.505 43.925 ; 
            RECT 161.795 43.635 162.085 43.925 ; 
            RECT 164.485 30.035 164.775 30.325 ; 
            RECT 166.175 29.235 166.465 29.525 ; 
            RECT 162.795 43.635 163.085 43.925 ; 
            RECT 169.675 36.435 169.965 36.725 ; 
            RECT 176.905 28.435 177.195 28.725 ; 
            RECT 182.095 34.035 182.385 34.325 ; 
            RECT 171.715 29.235 172.005 29.525 ; 
            RECT 186.635 43.635 186.925 43.925 ; 
            RECT 189.325 30.035 189.615 30.325 ; 
            RECT 191.015 30.035 191.305 30.325 ; 
            RECT 187.635 43.635 187.925 43.925 ; 
            RECT 194.515 36.435 194.805 36.725 ; 
            RECT 201.745 28.435 202.035 28.725 ; 
            RECT 206.935 28.435 207.225 28.725 ; 
            RECT 196.555 30.035 196.845 30.325 ; 
            RECT 2.115 43.635 2.405 43.925 ; 
            RECT 4.805 42.035 5.095 42.325 ; 
            RECT 6.495 30.835 6.785 31.125 ; 
            RECT 3.115 43.635 3.405 43.925 ; 
            RECT 9.995 36.435 10.285 36.725 ; 
            RECT 17.225 41.235 17.515 41.525 ; 
            RECT 22.415 26.835 22.705 27.125 ; 
            RECT 12.035 30.835 12.325 31.125 ; 
            RECT 26.955 43.635 27.245 43.925 ; 
            RECT 29.645 42.035 29.935 42.325 ; 
            RECT 31.335 42.035 31.625 42.325 ; 
            RECT 27.955 43.635 28.245 43.925 ; 
            RECT 34.835 36.435 35.125 36.725 ; 
            RECT 42.065 41.235 42.355 41.525 ; 
            RECT 47.255 41.235 47.545 41.525 ; 
            RECT 36.875 42.035 37.165 42.325 ; 
            RECT 51.985 36.435 52.275 36.725 ; 
            RECT 58.175 39.635 58.465 39.925 ; 
            RECT 63.365 38.035 63.655 38.325 ; 
            RECT 52.985 36.435 53.275 36.725 ; 
            RECT 66.015 36.435 66.305 36.725 ; 
            RECT 72.205 39.635 72.495 39.925 ; 
            RECT 77.395 38.835 77.685 39.125 ; 
            RECT 67.015 36.435 67.305 36.725 ; 
            RECT 80.045 36.435 80.335 36.725 ; 
            RECT 86.235 39.635 86.525 39.925 ; 
            RECT 91.425 34.835 91.715 35.125 ; 
            RECT 81.045 36.435 81.335 36.725 ; 
            RECT 94.075 36.435 94.365 36.725 ; 
            RECT 100.265 39.635 100.555 39.925 ; 
            RECT 105.455 39.635 105.745 39.925 ; 
            RECT 95.075 36.435 95.365 36.725 ; 
            RECT 108.105 36.435 108.395 36.725 ; 
            RECT 110.295 38.035 110.585 38.325 ; 
            RECT 111.485 36.435 111.775 36.725 ; 
            RECT 109.105 36.435 109.395 36.725 ; 
            RECT 114.135 36.435 114.425 36.725 ; 
            RECT 116.325 38.835 116.615 39.125 ; 
            RECT 117.515 36.435 117.805 36.725 ; 
            RECT 115.135 36.435 115.425 36.725 ; 
            RECT 174.400 43.635 174.690 43.925 ; 
            RECT 175.400 34.035 175.690 34.325 ; 
            RECT 166.175 29.180 172.005 29.580 ; 
            RECT 164.485 29.980 196.845 30.380 ; 
            RECT 6.495 30.780 12.325 31.180 ; 
            RECT 4.805 41.980 158.195 42.380 ; 
            RECT 3.245 31.580 80.425 31.980 ; 
            RECT 96.945 32.380 159.885 32.780 ; 
            RECT 9.825 33.180 90.005 33.580 ; 
            RECT 30.005 33.980 182.385 34.380 ; 
            RECT 91.425 34.780 145.775 35.180 ; 
            RECT 49.955 37.980 110.585 38.380 ; 
            RECT 68.215 38.780 116.615 39.180 ; 
            RECT 98.635 35.580 118.065 35.980 ; 
            RECT 109.895 37.180 129.325 37.580 ; 
            RECT 4.935 40.380 17.345 40.780 ; 
            RECT 11.515 42.780 28.605 43.180 ; 
        LAYER Metal4 ;
            RECT 174.345 45.910 174.745 46.310 ; 
            RECT 175.345 45.910 175.745 46.310 ; 
        LAYER Metal5 ;
            RECT 119.920 46.670 177.370 104.120 ; 
            RECT 175.235 45.800 175.855 46.420 ; 
            RECT 174.235 45.800 174.855 46.980 ; 
        LAYER TopMetal1 ;
            RECT 120.925 47.675 176.365 103.115 ; 
            RECT 174.725 45.480 176.365 48.495 ; 
    END 
END lowpass1 
END LIBRARY 

