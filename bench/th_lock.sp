* lock sweep input of the th bench, written by measure/lock_sweep.py; do not edit
* 3 slices over 68 cycles, each sign swept from 0 in 7 ps steps
VLOCK1 lock1 0 PWL(0 0.01
+ {first_edge + 0n + 0p - 25p} 0.01
+ {first_edge + 0n + 0p + 25p} -0.15
+ 3.7n -0.15
+ 3.75n -0.01
+ {first_edge + 2.5n + 7p - 25p} -0.01
+ {first_edge + 2.5n + 7p + 25p} 0.15
+ 6.2n 0.15
+ 6.25n 0.01
+ {first_edge + 5n + 21p - 25p} 0.01
+ {first_edge + 5n + 21p + 25p} -0.15
+ 8.7n -0.15
+ 8.75n -0.01
+ {first_edge + 7.5n + 28p - 25p} -0.01
+ {first_edge + 7.5n + 28p + 25p} 0.15
+ 11.2n 0.15
+ 11.25n 0.01
+ {first_edge + 10n + 42p - 25p} 0.01
+ {first_edge + 10n + 42p + 25p} -0.15
+ 13.7n -0.15
+ 13.75n -0.01
+ {first_edge + 12.5n + 49p - 25p} -0.01
+ {first_edge + 12.5n + 49p + 25p} 0.15
+ 16.2n 0.15
+ 16.25n 0.01
+ {first_edge + 15n + 63p - 25p} 0.01
+ {first_edge + 15n + 63p + 25p} -0.15
+ 18.7n -0.15
+ 18.75n -0.01
+ {first_edge + 17.5n + 70p - 25p} -0.01
+ {first_edge + 17.5n + 70p + 25p} 0.15
+ 21.2n 0.15
+ 21.25n 0.01
+ {first_edge + 20n + 84p - 25p} 0.01
+ {first_edge + 20n + 84p + 25p} -0.15
+ 23.7n -0.15
+ 23.75n -0.01
+ {first_edge + 22.5n + 91p - 25p} -0.01
+ {first_edge + 22.5n + 91p + 25p} 0.15
+ 26.2n 0.15
+ 26.25n 0.01
+ {first_edge + 25n + 105p - 25p} 0.01
+ {first_edge + 25n + 105p + 25p} -0.15
+ 28.7n -0.15
+ 28.75n -0.01
+ {first_edge + 27.5n + 112p - 25p} -0.01
+ {first_edge + 27.5n + 112p + 25p} 0.15
+ 31.2n 0.15
+ 31.25n 0.01
+ {first_edge + 30n + 126p - 25p} 0.01
+ {first_edge + 30n + 126p + 25p} -0.15
+ 33.7n -0.15
+ 33.75n -0.01
+ {first_edge + 32.5n + 133p - 25p} -0.01
+ {first_edge + 32.5n + 133p + 25p} 0.15
+ 36.2n 0.15
+ 36.25n 0.01
+ {first_edge + 35n + 147p - 25p} 0.01
+ {first_edge + 35n + 147p + 25p} -0.15
+ 38.7n -0.15
+ 38.75n -0.01
+ {first_edge + 37.5n + 154p - 25p} -0.01
+ {first_edge + 37.5n + 154p + 25p} 0.15
+ 41.2n 0.15
+ 41.25n 0.01
+ {first_edge + 40n + 168p - 25p} 0.01
+ {first_edge + 40n + 168p + 25p} -0.15
+ 43.7n -0.15
+ 43.75n -0.01
+ {first_edge + 42.5n + 175p - 25p} -0.01
+ {first_edge + 42.5n + 175p + 25p} 0.15
+ 46.2n 0.15
+ 46.25n 0.01
+ {first_edge + 45n + 189p - 25p} 0.01
+ {first_edge + 45n + 189p + 25p} -0.15
+ 48.7n -0.15
+ 48.75n -0.01
+ {first_edge + 47.5n + 196p - 25p} -0.01
+ {first_edge + 47.5n + 196p + 25p} 0.15
+ 51.2n 0.15
+ 51.25n 0.01
+ {first_edge + 50n + 210p - 25p} 0.01
+ {first_edge + 50n + 210p + 25p} -0.15
+ 53.7n -0.15
+ 53.75n -0.01
+ {first_edge + 52.5n + 217p - 25p} -0.01
+ {first_edge + 52.5n + 217p + 25p} 0.15
+ 56.2n 0.15
+ 56.25n 0.01
+ {first_edge + 55n + 231p - 25p} 0.01
+ {first_edge + 55n + 231p + 25p} -0.15
+ 58.7n -0.15
+ 58.75n -0.01
+ {first_edge + 57.5n + 238p - 25p} -0.01
+ {first_edge + 57.5n + 238p + 25p} 0.15
+ 61.2n 0.15
+ 61.25n 0.01
+ {first_edge + 60n + 252p - 25p} 0.01
+ {first_edge + 60n + 252p + 25p} -0.15
+ 63.7n -0.15
+ 63.75n -0.01
+ {first_edge + 62.5n + 259p - 25p} -0.01
+ {first_edge + 62.5n + 259p + 25p} 0.15
+ 66.2n 0.15
+ 66.25n 0.01
+ {first_edge + 65n + 273p - 25p} 0.01
+ {first_edge + 65n + 273p + 25p} -0.15
+ 68.7n -0.15
+ 68.75n -0.01
+ {first_edge + 67.5n + 280p - 25p} -0.01
+ {first_edge + 67.5n + 280p + 25p} 0.15
+ 71.2n 0.15
+ 71.25n 0.01
+ {first_edge + 70n + 294p - 25p} 0.01
+ {first_edge + 70n + 294p + 25p} -0.15
+ 73.7n -0.15
+ 73.75n -0.01
+ {first_edge + 72.5n + 301p - 25p} -0.01
+ {first_edge + 72.5n + 301p + 25p} 0.15
+ 76.2n 0.15
+ 76.25n 0.01
+ {first_edge + 75n + 315p - 25p} 0.01
+ {first_edge + 75n + 315p + 25p} -0.15
+ 78.7n -0.15
+ 78.75n -0.01
+ {first_edge + 77.5n + 322p - 25p} -0.01
+ {first_edge + 77.5n + 322p + 25p} 0.15
+ 81.2n 0.15
+ 81.25n 0.01
+ {first_edge + 80n + 336p - 25p} 0.01
+ {first_edge + 80n + 336p + 25p} -0.15
+ 83.7n -0.15
+ 83.75n -0.01
+ {first_edge + 82.5n + 343p - 25p} -0.01
+ {first_edge + 82.5n + 343p + 25p} 0.15
+ 86.2n 0.15
+ 86.25n 0.01
+ {first_edge + 85n + 357p - 25p} 0.01
+ {first_edge + 85n + 357p + 25p} -0.15
+ 88.7n -0.15
+ 88.75n -0.01
+ {first_edge + 87.5n + 364p - 25p} -0.01
+ {first_edge + 87.5n + 364p + 25p} 0.15
+ 91.2n 0.15
+ 91.25n 0.01
+ {first_edge + 90n + 378p - 25p} 0.01
+ {first_edge + 90n + 378p + 25p} -0.15
+ 93.7n -0.15
+ 93.75n -0.01
+ {first_edge + 92.5n + 385p - 25p} -0.01
+ {first_edge + 92.5n + 385p + 25p} 0.15
+ 96.2n 0.15
+ 96.25n 0.01
+ {first_edge + 95n + 399p - 25p} 0.01
+ {first_edge + 95n + 399p + 25p} -0.15
+ 98.7n -0.15
+ 98.75n -0.01
+ {first_edge + 97.5n + 406p - 25p} -0.01
+ {first_edge + 97.5n + 406p + 25p} 0.15
+ 101.2n 0.15
+ 101.25n 0.01
+ {first_edge + 100n + 420p - 25p} 0.01
+ {first_edge + 100n + 420p + 25p} -0.15
+ 103.7n -0.15
+ 103.75n -0.01
+ {first_edge + 102.5n + 427p - 25p} -0.01
+ {first_edge + 102.5n + 427p + 25p} 0.15
+ 106.2n 0.15
+ 106.25n 0.01
+ {first_edge + 105n + 441p - 25p} 0.01
+ {first_edge + 105n + 441p + 25p} -0.15
+ 108.7n -0.15
+ 108.75n -0.01
+ {first_edge + 107.5n + 448p - 25p} -0.01
+ {first_edge + 107.5n + 448p + 25p} 0.15
+ 111.2n 0.15
+ 111.25n 0.01
+ {first_edge + 110n + 462p - 25p} 0.01
+ {first_edge + 110n + 462p + 25p} -0.15
+ 113.7n -0.15
+ 113.75n -0.01
+ {first_edge + 112.5n + 469p - 25p} -0.01
+ {first_edge + 112.5n + 469p + 25p} 0.15
+ 116.2n 0.15
+ 116.25n 0.01
+ {first_edge + 115n + 483p - 25p} 0.01
+ {first_edge + 115n + 483p + 25p} -0.15
+ 118.7n -0.15
+ 118.75n -0.01
+ {first_edge + 117.5n + 490p - 25p} -0.01
+ {first_edge + 117.5n + 490p + 25p} 0.15
+ 121.2n 0.15
+ 121.25n 0.01
+ {first_edge + 120n + 504p - 25p} 0.01
+ {first_edge + 120n + 504p + 25p} -0.15
+ 123.7n -0.15
+ 123.75n -0.01
+ {first_edge + 122.5n + 511p - 25p} -0.01
+ {first_edge + 122.5n + 511p + 25p} 0.15
+ 126.2n 0.15
+ 126.25n 0.01
+ {first_edge + 125n + 525p - 25p} 0.01
+ {first_edge + 125n + 525p + 25p} -0.15
+ 128.7n -0.15
+ 128.75n -0.01
+ {first_edge + 127.5n + 532p - 25p} -0.01
+ {first_edge + 127.5n + 532p + 25p} 0.15
+ 131.2n 0.15
+ 131.25n 0.01
+ {first_edge + 130n + 546p - 25p} 0.01
+ {first_edge + 130n + 546p + 25p} -0.15
+ 133.7n -0.15
+ 133.75n -0.01
+ {first_edge + 132.5n + 553p - 25p} -0.01
+ {first_edge + 132.5n + 553p + 25p} 0.15
+ 136.2n 0.15
+ 136.25n 0.01
+ {first_edge + 135n + 567p - 25p} 0.01
+ {first_edge + 135n + 567p + 25p} -0.15
+ 138.7n -0.15
+ 138.75n -0.01
+ {first_edge + 137.5n + 574p - 25p} -0.01
+ {first_edge + 137.5n + 574p + 25p} 0.15
+ 141.2n 0.15
+ 141.25n 0.01
+ {first_edge + 140n + 588p - 25p} 0.01
+ {first_edge + 140n + 588p + 25p} -0.15
+ 143.7n -0.15
+ 143.75n -0.01
+ {first_edge + 142.5n + 595p - 25p} -0.01
+ {first_edge + 142.5n + 595p + 25p} 0.15
+ 146.2n 0.15
+ 146.25n 0.01
+ {first_edge + 145n + 609p - 25p} 0.01
+ {first_edge + 145n + 609p + 25p} -0.15
+ 148.7n -0.15
+ 148.75n -0.01
+ {first_edge + 147.5n + 616p - 25p} -0.01
+ {first_edge + 147.5n + 616p + 25p} 0.15
+ 151.2n 0.15
+ 151.25n 0.01
+ {first_edge + 150n + 630p - 25p} 0.01
+ {first_edge + 150n + 630p + 25p} -0.15
+ 153.7n -0.15
+ 153.75n -0.01
+ {first_edge + 152.5n + 637p - 25p} -0.01
+ {first_edge + 152.5n + 637p + 25p} 0.15
+ 156.2n 0.15
+ 156.25n 0.01
+ {first_edge + 155n + 651p - 25p} 0.01
+ {first_edge + 155n + 651p + 25p} -0.15
+ 158.7n -0.15
+ 158.75n -0.01
+ {first_edge + 157.5n + 658p - 25p} -0.01
+ {first_edge + 157.5n + 658p + 25p} 0.15
+ 161.2n 0.15
+ 161.25n 0.01
+ {first_edge + 160n + 672p - 25p} 0.01
+ {first_edge + 160n + 672p + 25p} -0.15
+ 163.7n -0.15
+ 163.75n -0.01
+ {first_edge + 162.5n + 679p - 25p} -0.01
+ {first_edge + 162.5n + 679p + 25p} 0.15
+ 166.2n 0.15
+ 166.25n 0.01
+ {first_edge + 165n + 693p - 25p} 0.01
+ {first_edge + 165n + 693p + 25p} -0.15
+ 168.7n -0.15
+ 168.75n -0.01
+ {first_edge + 167.5n + 700p - 25p} -0.01
+ {first_edge + 167.5n + 700p + 25p} 0.15
+ 171.2n 0.15
+ 171.25n 0.01)
VLOCK2 lock2 0 PWL(0 -0.01
+ {first_edge + 0n + 0p - 25p} -0.01
+ {first_edge + 0n + 0p + 25p} 0.15
+ 3.7n 0.15
+ 3.75n 0.01
+ {first_edge + 2.5n + 14p - 25p} 0.01
+ {first_edge + 2.5n + 14p + 25p} -0.15
+ 6.2n -0.15
+ 6.25n -0.01
+ {first_edge + 5n + 21p - 25p} -0.01
+ {first_edge + 5n + 21p + 25p} 0.15
+ 8.7n 0.15
+ 8.75n 0.01
+ {first_edge + 7.5n + 35p - 25p} 0.01
+ {first_edge + 7.5n + 35p + 25p} -0.15
+ 11.2n -0.15
+ 11.25n -0.01
+ {first_edge + 10n + 42p - 25p} -0.01
+ {first_edge + 10n + 42p + 25p} 0.15
+ 13.7n 0.15
+ 13.75n 0.01
+ {first_edge + 12.5n + 56p - 25p} 0.01
+ {first_edge + 12.5n + 56p + 25p} -0.15
+ 16.2n -0.15
+ 16.25n -0.01
+ {first_edge + 15n + 63p - 25p} -0.01
+ {first_edge + 15n + 63p + 25p} 0.15
+ 18.7n 0.15
+ 18.75n 0.01
+ {first_edge + 17.5n + 77p - 25p} 0.01
+ {first_edge + 17.5n + 77p + 25p} -0.15
+ 21.2n -0.15
+ 21.25n -0.01
+ {first_edge + 20n + 84p - 25p} -0.01
+ {first_edge + 20n + 84p + 25p} 0.15
+ 23.7n 0.15
+ 23.75n 0.01
+ {first_edge + 22.5n + 98p - 25p} 0.01
+ {first_edge + 22.5n + 98p + 25p} -0.15
+ 26.2n -0.15
+ 26.25n -0.01
+ {first_edge + 25n + 105p - 25p} -0.01
+ {first_edge + 25n + 105p + 25p} 0.15
+ 28.7n 0.15
+ 28.75n 0.01
+ {first_edge + 27.5n + 119p - 25p} 0.01
+ {first_edge + 27.5n + 119p + 25p} -0.15
+ 31.2n -0.15
+ 31.25n -0.01
+ {first_edge + 30n + 126p - 25p} -0.01
+ {first_edge + 30n + 126p + 25p} 0.15
+ 33.7n 0.15
+ 33.75n 0.01
+ {first_edge + 32.5n + 140p - 25p} 0.01
+ {first_edge + 32.5n + 140p + 25p} -0.15
+ 36.2n -0.15
+ 36.25n -0.01
+ {first_edge + 35n + 147p - 25p} -0.01
+ {first_edge + 35n + 147p + 25p} 0.15
+ 38.7n 0.15
+ 38.75n 0.01
+ {first_edge + 37.5n + 161p - 25p} 0.01
+ {first_edge + 37.5n + 161p + 25p} -0.15
+ 41.2n -0.15
+ 41.25n -0.01
+ {first_edge + 40n + 168p - 25p} -0.01
+ {first_edge + 40n + 168p + 25p} 0.15
+ 43.7n 0.15
+ 43.75n 0.01
+ {first_edge + 42.5n + 182p - 25p} 0.01
+ {first_edge + 42.5n + 182p + 25p} -0.15
+ 46.2n -0.15
+ 46.25n -0.01
+ {first_edge + 45n + 189p - 25p} -0.01
+ {first_edge + 45n + 189p + 25p} 0.15
+ 48.7n 0.15
+ 48.75n 0.01
+ {first_edge + 47.5n + 203p - 25p} 0.01
+ {first_edge + 47.5n + 203p + 25p} -0.15
+ 51.2n -0.15
+ 51.25n -0.01
+ {first_edge + 50n + 210p - 25p} -0.01
+ {first_edge + 50n + 210p + 25p} 0.15
+ 53.7n 0.15
+ 53.75n 0.01
+ {first_edge + 52.5n + 224p - 25p} 0.01
+ {first_edge + 52.5n + 224p + 25p} -0.15
+ 56.2n -0.15
+ 56.25n -0.01
+ {first_edge + 55n + 231p - 25p} -0.01
+ {first_edge + 55n + 231p + 25p} 0.15
+ 58.7n 0.15
+ 58.75n 0.01
+ {first_edge + 57.5n + 245p - 25p} 0.01
+ {first_edge + 57.5n + 245p + 25p} -0.15
+ 61.2n -0.15
+ 61.25n -0.01
+ {first_edge + 60n + 252p - 25p} -0.01
+ {first_edge + 60n + 252p + 25p} 0.15
+ 63.7n 0.15
+ 63.75n 0.01
+ {first_edge + 62.5n + 266p - 25p} 0.01
+ {first_edge + 62.5n + 266p + 25p} -0.15
+ 66.2n -0.15
+ 66.25n -0.01
+ {first_edge + 65n + 273p - 25p} -0.01
+ {first_edge + 65n + 273p + 25p} 0.15
+ 68.7n 0.15
+ 68.75n 0.01
+ {first_edge + 67.5n + 287p - 25p} 0.01
+ {first_edge + 67.5n + 287p + 25p} -0.15
+ 71.2n -0.15
+ 71.25n -0.01
+ {first_edge + 70n + 294p - 25p} -0.01
+ {first_edge + 70n + 294p + 25p} 0.15
+ 73.7n 0.15
+ 73.75n 0.01
+ {first_edge + 72.5n + 308p - 25p} 0.01
+ {first_edge + 72.5n + 308p + 25p} -0.15
+ 76.2n -0.15
+ 76.25n -0.01
+ {first_edge + 75n + 315p - 25p} -0.01
+ {first_edge + 75n + 315p + 25p} 0.15
+ 78.7n 0.15
+ 78.75n 0.01
+ {first_edge + 77.5n + 329p - 25p} 0.01
+ {first_edge + 77.5n + 329p + 25p} -0.15
+ 81.2n -0.15
+ 81.25n -0.01
+ {first_edge + 80n + 336p - 25p} -0.01
+ {first_edge + 80n + 336p + 25p} 0.15
+ 83.7n 0.15
+ 83.75n 0.01
+ {first_edge + 82.5n + 350p - 25p} 0.01
+ {first_edge + 82.5n + 350p + 25p} -0.15
+ 86.2n -0.15
+ 86.25n -0.01
+ {first_edge + 85n + 357p - 25p} -0.01
+ {first_edge + 85n + 357p + 25p} 0.15
+ 88.7n 0.15
+ 88.75n 0.01
+ {first_edge + 87.5n + 371p - 25p} 0.01
+ {first_edge + 87.5n + 371p + 25p} -0.15
+ 91.2n -0.15
+ 91.25n -0.01
+ {first_edge + 90n + 378p - 25p} -0.01
+ {first_edge + 90n + 378p + 25p} 0.15
+ 93.7n 0.15
+ 93.75n 0.01
+ {first_edge + 92.5n + 392p - 25p} 0.01
+ {first_edge + 92.5n + 392p + 25p} -0.15
+ 96.2n -0.15
+ 96.25n -0.01
+ {first_edge + 95n + 399p - 25p} -0.01
+ {first_edge + 95n + 399p + 25p} 0.15
+ 98.7n 0.15
+ 98.75n 0.01
+ {first_edge + 97.5n + 413p - 25p} 0.01
+ {first_edge + 97.5n + 413p + 25p} -0.15
+ 101.2n -0.15
+ 101.25n -0.01
+ {first_edge + 100n + 420p - 25p} -0.01
+ {first_edge + 100n + 420p + 25p} 0.15
+ 103.7n 0.15
+ 103.75n 0.01
+ {first_edge + 102.5n + 434p - 25p} 0.01
+ {first_edge + 102.5n + 434p + 25p} -0.15
+ 106.2n -0.15
+ 106.25n -0.01
+ {first_edge + 105n + 441p - 25p} -0.01
+ {first_edge + 105n + 441p + 25p} 0.15
+ 108.7n 0.15
+ 108.75n 0.01
+ {first_edge + 107.5n + 455p - 25p} 0.01
+ {first_edge + 107.5n + 455p + 25p} -0.15
+ 111.2n -0.15
+ 111.25n -0.01
+ {first_edge + 110n + 462p - 25p} -0.01
+ {first_edge + 110n + 462p + 25p} 0.15
+ 113.7n 0.15
+ 113.75n 0.01
+ {first_edge + 112.5n + 476p - 25p} 0.01
+ {first_edge + 112.5n + 476p + 25p} -0.15
+ 116.2n -0.15
+ 116.25n -0.01
+ {first_edge + 115n + 483p - 25p} -0.01
+ {first_edge + 115n + 483p + 25p} 0.15
+ 118.7n 0.15
+ 118.75n 0.01
+ {first_edge + 117.5n + 497p - 25p} 0.01
+ {first_edge + 117.5n + 497p + 25p} -0.15
+ 121.2n -0.15
+ 121.25n -0.01
+ {first_edge + 120n + 504p - 25p} -0.01
+ {first_edge + 120n + 504p + 25p} 0.15
+ 123.7n 0.15
+ 123.75n 0.01
+ {first_edge + 122.5n + 518p - 25p} 0.01
+ {first_edge + 122.5n + 518p + 25p} -0.15
+ 126.2n -0.15
+ 126.25n -0.01
+ {first_edge + 125n + 525p - 25p} -0.01
+ {first_edge + 125n + 525p + 25p} 0.15
+ 128.7n 0.15
+ 128.75n 0.01
+ {first_edge + 127.5n + 539p - 25p} 0.01
+ {first_edge + 127.5n + 539p + 25p} -0.15
+ 131.2n -0.15
+ 131.25n -0.01
+ {first_edge + 130n + 546p - 25p} -0.01
+ {first_edge + 130n + 546p + 25p} 0.15
+ 133.7n 0.15
+ 133.75n 0.01
+ {first_edge + 132.5n + 560p - 25p} 0.01
+ {first_edge + 132.5n + 560p + 25p} -0.15
+ 136.2n -0.15
+ 136.25n -0.01
+ {first_edge + 135n + 567p - 25p} -0.01
+ {first_edge + 135n + 567p + 25p} 0.15
+ 138.7n 0.15
+ 138.75n 0.01
+ {first_edge + 137.5n + 581p - 25p} 0.01
+ {first_edge + 137.5n + 581p + 25p} -0.15
+ 141.2n -0.15
+ 141.25n -0.01
+ {first_edge + 140n + 588p - 25p} -0.01
+ {first_edge + 140n + 588p + 25p} 0.15
+ 143.7n 0.15
+ 143.75n 0.01
+ {first_edge + 142.5n + 602p - 25p} 0.01
+ {first_edge + 142.5n + 602p + 25p} -0.15
+ 146.2n -0.15
+ 146.25n -0.01
+ {first_edge + 145n + 609p - 25p} -0.01
+ {first_edge + 145n + 609p + 25p} 0.15
+ 148.7n 0.15
+ 148.75n 0.01
+ {first_edge + 147.5n + 623p - 25p} 0.01
+ {first_edge + 147.5n + 623p + 25p} -0.15
+ 151.2n -0.15
+ 151.25n -0.01
+ {first_edge + 150n + 630p - 25p} -0.01
+ {first_edge + 150n + 630p + 25p} 0.15
+ 153.7n 0.15
+ 153.75n 0.01
+ {first_edge + 152.5n + 644p - 25p} 0.01
+ {first_edge + 152.5n + 644p + 25p} -0.15
+ 156.2n -0.15
+ 156.25n -0.01
+ {first_edge + 155n + 651p - 25p} -0.01
+ {first_edge + 155n + 651p + 25p} 0.15
+ 158.7n 0.15
+ 158.75n 0.01
+ {first_edge + 157.5n + 665p - 25p} 0.01
+ {first_edge + 157.5n + 665p + 25p} -0.15
+ 161.2n -0.15
+ 161.25n -0.01
+ {first_edge + 160n + 672p - 25p} -0.01
+ {first_edge + 160n + 672p + 25p} 0.15
+ 163.7n 0.15
+ 163.75n 0.01
+ {first_edge + 162.5n + 686p - 25p} 0.01
+ {first_edge + 162.5n + 686p + 25p} -0.15
+ 166.2n -0.15
+ 166.25n -0.01
+ {first_edge + 165n + 693p - 25p} -0.01
+ {first_edge + 165n + 693p + 25p} 0.15
+ 168.7n 0.15
+ 168.75n 0.01
+ {first_edge + 167.5n + 707p - 25p} 0.01
+ {first_edge + 167.5n + 707p + 25p} -0.15
+ 171.2n -0.15
+ 171.25n -0.01)
VLOCK3 lock3 0 PWL(0 0.01
+ {first_edge + 0n + 7p - 25p} 0.01
+ {first_edge + 0n + 7p + 25p} -0.15
+ 3.7n -0.15
+ 3.75n -0.01
+ {first_edge + 2.5n + 14p - 25p} -0.01
+ {first_edge + 2.5n + 14p + 25p} 0.15
+ 6.2n 0.15
+ 6.25n 0.01
+ {first_edge + 5n + 28p - 25p} 0.01
+ {first_edge + 5n + 28p + 25p} -0.15
+ 8.7n -0.15
+ 8.75n -0.01
+ {first_edge + 7.5n + 35p - 25p} -0.01
+ {first_edge + 7.5n + 35p + 25p} 0.15
+ 11.2n 0.15
+ 11.25n 0.01
+ {first_edge + 10n + 49p - 25p} 0.01
+ {first_edge + 10n + 49p + 25p} -0.15
+ 13.7n -0.15
+ 13.75n -0.01
+ {first_edge + 12.5n + 56p - 25p} -0.01
+ {first_edge + 12.5n + 56p + 25p} 0.15
+ 16.2n 0.15
+ 16.25n 0.01
+ {first_edge + 15n + 70p - 25p} 0.01
+ {first_edge + 15n + 70p + 25p} -0.15
+ 18.7n -0.15
+ 18.75n -0.01
+ {first_edge + 17.5n + 77p - 25p} -0.01
+ {first_edge + 17.5n + 77p + 25p} 0.15
+ 21.2n 0.15
+ 21.25n 0.01
+ {first_edge + 20n + 91p - 25p} 0.01
+ {first_edge + 20n + 91p + 25p} -0.15
+ 23.7n -0.15
+ 23.75n -0.01
+ {first_edge + 22.5n + 98p - 25p} -0.01
+ {first_edge + 22.5n + 98p + 25p} 0.15
+ 26.2n 0.15
+ 26.25n 0.01
+ {first_edge + 25n + 112p - 25p} 0.01
+ {first_edge + 25n + 112p + 25p} -0.15
+ 28.7n -0.15
+ 28.75n -0.01
+ {first_edge + 27.5n + 119p - 25p} -0.01
+ {first_edge + 27.5n + 119p + 25p} 0.15
+ 31.2n 0.15
+ 31.25n 0.01
+ {first_edge + 30n + 133p - 25p} 0.01
+ {first_edge + 30n + 133p + 25p} -0.15
+ 33.7n -0.15
+ 33.75n -0.01
+ {first_edge + 32.5n + 140p - 25p} -0.01
+ {first_edge + 32.5n + 140p + 25p} 0.15
+ 36.2n 0.15
+ 36.25n 0.01
+ {first_edge + 35n + 154p - 25p} 0.01
+ {first_edge + 35n + 154p + 25p} -0.15
+ 38.7n -0.15
+ 38.75n -0.01
+ {first_edge + 37.5n + 161p - 25p} -0.01
+ {first_edge + 37.5n + 161p + 25p} 0.15
+ 41.2n 0.15
+ 41.25n 0.01
+ {first_edge + 40n + 175p - 25p} 0.01
+ {first_edge + 40n + 175p + 25p} -0.15
+ 43.7n -0.15
+ 43.75n -0.01
+ {first_edge + 42.5n + 182p - 25p} -0.01
+ {first_edge + 42.5n + 182p + 25p} 0.15
+ 46.2n 0.15
+ 46.25n 0.01
+ {first_edge + 45n + 196p - 25p} 0.01
+ {first_edge + 45n + 196p + 25p} -0.15
+ 48.7n -0.15
+ 48.75n -0.01
+ {first_edge + 47.5n + 203p - 25p} -0.01
+ {first_edge + 47.5n + 203p + 25p} 0.15
+ 51.2n 0.15
+ 51.25n 0.01
+ {first_edge + 50n + 217p - 25p} 0.01
+ {first_edge + 50n + 217p + 25p} -0.15
+ 53.7n -0.15
+ 53.75n -0.01
+ {first_edge + 52.5n + 224p - 25p} -0.01
+ {first_edge + 52.5n + 224p + 25p} 0.15
+ 56.2n 0.15
+ 56.25n 0.01
+ {first_edge + 55n + 238p - 25p} 0.01
+ {first_edge + 55n + 238p + 25p} -0.15
+ 58.7n -0.15
+ 58.75n -0.01
+ {first_edge + 57.5n + 245p - 25p} -0.01
+ {first_edge + 57.5n + 245p + 25p} 0.15
+ 61.2n 0.15
+ 61.25n 0.01
+ {first_edge + 60n + 259p - 25p} 0.01
+ {first_edge + 60n + 259p + 25p} -0.15
+ 63.7n -0.15
+ 63.75n -0.01
+ {first_edge + 62.5n + 266p - 25p} -0.01
+ {first_edge + 62.5n + 266p + 25p} 0.15
+ 66.2n 0.15
+ 66.25n 0.01
+ {first_edge + 65n + 280p - 25p} 0.01
+ {first_edge + 65n + 280p + 25p} -0.15
+ 68.7n -0.15
+ 68.75n -0.01
+ {first_edge + 67.5n + 287p - 25p} -0.01
+ {first_edge + 67.5n + 287p + 25p} 0.15
+ 71.2n 0.15
+ 71.25n 0.01
+ {first_edge + 70n + 301p - 25p} 0.01
+ {first_edge + 70n + 301p + 25p} -0.15
+ 73.7n -0.15
+ 73.75n -0.01
+ {first_edge + 72.5n + 308p - 25p} -0.01
+ {first_edge + 72.5n + 308p + 25p} 0.15
+ 76.2n 0.15
+ 76.25n 0.01
+ {first_edge + 75n + 322p - 25p} 0.01
+ {first_edge + 75n + 322p + 25p} -0.15
+ 78.7n -0.15
+ 78.75n -0.01
+ {first_edge + 77.5n + 329p - 25p} -0.01
+ {first_edge + 77.5n + 329p + 25p} 0.15
+ 81.2n 0.15
+ 81.25n 0.01
+ {first_edge + 80n + 343p - 25p} 0.01
+ {first_edge + 80n + 343p + 25p} -0.15
+ 83.7n -0.15
+ 83.75n -0.01
+ {first_edge + 82.5n + 350p - 25p} -0.01
+ {first_edge + 82.5n + 350p + 25p} 0.15
+ 86.2n 0.15
+ 86.25n 0.01
+ {first_edge + 85n + 364p - 25p} 0.01
+ {first_edge + 85n + 364p + 25p} -0.15
+ 88.7n -0.15
+ 88.75n -0.01
+ {first_edge + 87.5n + 371p - 25p} -0.01
+ {first_edge + 87.5n + 371p + 25p} 0.15
+ 91.2n 0.15
+ 91.25n 0.01
+ {first_edge + 90n + 385p - 25p} 0.01
+ {first_edge + 90n + 385p + 25p} -0.15
+ 93.7n -0.15
+ 93.75n -0.01
+ {first_edge + 92.5n + 392p - 25p} -0.01
+ {first_edge + 92.5n + 392p + 25p} 0.15
+ 96.2n 0.15
+ 96.25n 0.01
+ {first_edge + 95n + 406p - 25p} 0.01
+ {first_edge + 95n + 406p + 25p} -0.15
+ 98.7n -0.15
+ 98.75n -0.01
+ {first_edge + 97.5n + 413p - 25p} -0.01
+ {first_edge + 97.5n + 413p + 25p} 0.15
+ 101.2n 0.15
+ 101.25n 0.01
+ {first_edge + 100n + 427p - 25p} 0.01
+ {first_edge + 100n + 427p + 25p} -0.15
+ 103.7n -0.15
+ 103.75n -0.01
+ {first_edge + 102.5n + 434p - 25p} -0.01
+ {first_edge + 102.5n + 434p + 25p} 0.15
+ 106.2n 0.15
+ 106.25n 0.01
+ {first_edge + 105n + 448p - 25p} 0.01
+ {first_edge + 105n + 448p + 25p} -0.15
+ 108.7n -0.15
+ 108.75n -0.01
+ {first_edge + 107.5n + 455p - 25p} -0.01
+ {first_edge + 107.5n + 455p + 25p} 0.15
+ 111.2n 0.15
+ 111.25n 0.01
+ {first_edge + 110n + 469p - 25p} 0.01
+ {first_edge + 110n + 469p + 25p} -0.15
+ 113.7n -0.15
+ 113.75n -0.01
+ {first_edge + 112.5n + 476p - 25p} -0.01
+ {first_edge + 112.5n + 476p + 25p} 0.15
+ 116.2n 0.15
+ 116.25n 0.01
+ {first_edge + 115n + 490p - 25p} 0.01
+ {first_edge + 115n + 490p + 25p} -0.15
+ 118.7n -0.15
+ 118.75n -0.01
+ {first_edge + 117.5n + 497p - 25p} -0.01
+ {first_edge + 117.5n + 497p + 25p} 0.15
+ 121.2n 0.15
+ 121.25n 0.01
+ {first_edge + 120n + 511p - 25p} 0.01
+ {first_edge + 120n + 511p + 25p} -0.15
+ 123.7n -0.15
+ 123.75n -0.01
+ {first_edge + 122.5n + 518p - 25p} -0.01
+ {first_edge + 122.5n + 518p + 25p} 0.15
+ 126.2n 0.15
+ 126.25n 0.01
+ {first_edge + 125n + 532p - 25p} 0.01
+ {first_edge + 125n + 532p + 25p} -0.15
+ 128.7n -0.15
+ 128.75n -0.01
+ {first_edge + 127.5n + 539p - 25p} -0.01
+ {first_edge + 127.5n + 539p + 25p} 0.15
+ 131.2n 0.15
+ 131.25n 0.01
+ {first_edge + 130n + 553p - 25p} 0.01
+ {first_edge + 130n + 553p + 25p} -0.15
+ 133.7n -0.15
+ 133.75n -0.01
+ {first_edge + 132.5n + 560p - 25p} -0.01
+ {first_edge + 132.5n + 560p + 25p} 0.15
+ 136.2n 0.15
+ 136.25n 0.01
+ {first_edge + 135n + 574p - 25p} 0.01
+ {first_edge + 135n + 574p + 25p} -0.15
+ 138.7n -0.15
+ 138.75n -0.01
+ {first_edge + 137.5n + 581p - 25p} -0.01
+ {first_edge + 137.5n + 581p + 25p} 0.15
+ 141.2n 0.15
+ 141.25n 0.01
+ {first_edge + 140n + 595p - 25p} 0.01
+ {first_edge + 140n + 595p + 25p} -0.15
+ 143.7n -0.15
+ 143.75n -0.01
+ {first_edge + 142.5n + 602p - 25p} -0.01
+ {first_edge + 142.5n + 602p + 25p} 0.15
+ 146.2n 0.15
+ 146.25n 0.01
+ {first_edge + 145n + 616p - 25p} 0.01
+ {first_edge + 145n + 616p + 25p} -0.15
+ 148.7n -0.15
+ 148.75n -0.01
+ {first_edge + 147.5n + 623p - 25p} -0.01
+ {first_edge + 147.5n + 623p + 25p} 0.15
+ 151.2n 0.15
+ 151.25n 0.01
+ {first_edge + 150n + 637p - 25p} 0.01
+ {first_edge + 150n + 637p + 25p} -0.15
+ 153.7n -0.15
+ 153.75n -0.01
+ {first_edge + 152.5n + 644p - 25p} -0.01
+ {first_edge + 152.5n + 644p + 25p} 0.15
+ 156.2n 0.15
+ 156.25n 0.01
+ {first_edge + 155n + 658p - 25p} 0.01
+ {first_edge + 155n + 658p + 25p} -0.15
+ 158.7n -0.15
+ 158.75n -0.01
+ {first_edge + 157.5n + 665p - 25p} -0.01
+ {first_edge + 157.5n + 665p + 25p} 0.15
+ 161.2n 0.15
+ 161.25n 0.01
+ {first_edge + 160n + 679p - 25p} 0.01
+ {first_edge + 160n + 679p + 25p} -0.15
+ 163.7n -0.15
+ 163.75n -0.01
+ {first_edge + 162.5n + 686p - 25p} -0.01
+ {first_edge + 162.5n + 686p + 25p} 0.15
+ 166.2n 0.15
+ 166.25n 0.01
+ {first_edge + 165n + 700p - 25p} 0.01
+ {first_edge + 165n + 700p + 25p} -0.15
+ 168.7n -0.15
+ 168.75n -0.01
+ {first_edge + 167.5n + 707p - 25p} -0.01
+ {first_edge + 167.5n + 707p + 25p} 0.15
+ 171.2n 0.15
+ 171.25n 0.01)
