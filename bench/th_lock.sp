* lock sweep input of the th bench, written by measure/lock_sweep.py; do not edit
* 3 slices over 68 cycles, each sign swept from 0 in 9 ps steps
VLOCK1 lock1 0 PWL(0 0.01
+ {first_edge + 0n + 0p - 25p} 0.01
+ {first_edge + 0n + 0p + 25p} -0.15
+ 3.7n -0.15
+ 3.75n -0.01
+ {first_edge + 2.5n + 9p - 25p} -0.01
+ {first_edge + 2.5n + 9p + 25p} 0.15
+ 6.2n 0.15
+ 6.25n 0.01
+ {first_edge + 5n + 27p - 25p} 0.01
+ {first_edge + 5n + 27p + 25p} -0.15
+ 8.7n -0.15
+ 8.75n -0.01
+ {first_edge + 7.5n + 36p - 25p} -0.01
+ {first_edge + 7.5n + 36p + 25p} 0.15
+ 11.2n 0.15
+ 11.25n 0.01
+ {first_edge + 10n + 54p - 25p} 0.01
+ {first_edge + 10n + 54p + 25p} -0.15
+ 13.7n -0.15
+ 13.75n -0.01
+ {first_edge + 12.5n + 63p - 25p} -0.01
+ {first_edge + 12.5n + 63p + 25p} 0.15
+ 16.2n 0.15
+ 16.25n 0.01
+ {first_edge + 15n + 81p - 25p} 0.01
+ {first_edge + 15n + 81p + 25p} -0.15
+ 18.7n -0.15
+ 18.75n -0.01
+ {first_edge + 17.5n + 90p - 25p} -0.01
+ {first_edge + 17.5n + 90p + 25p} 0.15
+ 21.2n 0.15
+ 21.25n 0.01
+ {first_edge + 20n + 108p - 25p} 0.01
+ {first_edge + 20n + 108p + 25p} -0.15
+ 23.7n -0.15
+ 23.75n -0.01
+ {first_edge + 22.5n + 117p - 25p} -0.01
+ {first_edge + 22.5n + 117p + 25p} 0.15
+ 26.2n 0.15
+ 26.25n 0.01
+ {first_edge + 25n + 135p - 25p} 0.01
+ {first_edge + 25n + 135p + 25p} -0.15
+ 28.7n -0.15
+ 28.75n -0.01
+ {first_edge + 27.5n + 144p - 25p} -0.01
+ {first_edge + 27.5n + 144p + 25p} 0.15
+ 31.2n 0.15
+ 31.25n 0.01
+ {first_edge + 30n + 162p - 25p} 0.01
+ {first_edge + 30n + 162p + 25p} -0.15
+ 33.7n -0.15
+ 33.75n -0.01
+ {first_edge + 32.5n + 171p - 25p} -0.01
+ {first_edge + 32.5n + 171p + 25p} 0.15
+ 36.2n 0.15
+ 36.25n 0.01
+ {first_edge + 35n + 189p - 25p} 0.01
+ {first_edge + 35n + 189p + 25p} -0.15
+ 38.7n -0.15
+ 38.75n -0.01
+ {first_edge + 37.5n + 198p - 25p} -0.01
+ {first_edge + 37.5n + 198p + 25p} 0.15
+ 41.2n 0.15
+ 41.25n 0.01
+ {first_edge + 40n + 216p - 25p} 0.01
+ {first_edge + 40n + 216p + 25p} -0.15
+ 43.7n -0.15
+ 43.75n -0.01
+ {first_edge + 42.5n + 225p - 25p} -0.01
+ {first_edge + 42.5n + 225p + 25p} 0.15
+ 46.2n 0.15
+ 46.25n 0.01
+ {first_edge + 45n + 243p - 25p} 0.01
+ {first_edge + 45n + 243p + 25p} -0.15
+ 48.7n -0.15
+ 48.75n -0.01
+ {first_edge + 47.5n + 252p - 25p} -0.01
+ {first_edge + 47.5n + 252p + 25p} 0.15
+ 51.2n 0.15
+ 51.25n 0.01
+ {first_edge + 50n + 270p - 25p} 0.01
+ {first_edge + 50n + 270p + 25p} -0.15
+ 53.7n -0.15
+ 53.75n -0.01
+ {first_edge + 52.5n + 279p - 25p} -0.01
+ {first_edge + 52.5n + 279p + 25p} 0.15
+ 56.2n 0.15
+ 56.25n 0.01
+ {first_edge + 55n + 297p - 25p} 0.01
+ {first_edge + 55n + 297p + 25p} -0.15
+ 58.7n -0.15
+ 58.75n -0.01
+ {first_edge + 57.5n + 306p - 25p} -0.01
+ {first_edge + 57.5n + 306p + 25p} 0.15
+ 61.2n 0.15
+ 61.25n 0.01
+ {first_edge + 60n + 324p - 25p} 0.01
+ {first_edge + 60n + 324p + 25p} -0.15
+ 63.7n -0.15
+ 63.75n -0.01
+ {first_edge + 62.5n + 333p - 25p} -0.01
+ {first_edge + 62.5n + 333p + 25p} 0.15
+ 66.2n 0.15
+ 66.25n 0.01
+ {first_edge + 65n + 351p - 25p} 0.01
+ {first_edge + 65n + 351p + 25p} -0.15
+ 68.7n -0.15
+ 68.75n -0.01
+ {first_edge + 67.5n + 360p - 25p} -0.01
+ {first_edge + 67.5n + 360p + 25p} 0.15
+ 71.2n 0.15
+ 71.25n 0.01
+ {first_edge + 70n + 378p - 25p} 0.01
+ {first_edge + 70n + 378p + 25p} -0.15
+ 73.7n -0.15
+ 73.75n -0.01
+ {first_edge + 72.5n + 387p - 25p} -0.01
+ {first_edge + 72.5n + 387p + 25p} 0.15
+ 76.2n 0.15
+ 76.25n 0.01
+ {first_edge + 75n + 405p - 25p} 0.01
+ {first_edge + 75n + 405p + 25p} -0.15
+ 78.7n -0.15
+ 78.75n -0.01
+ {first_edge + 77.5n + 414p - 25p} -0.01
+ {first_edge + 77.5n + 414p + 25p} 0.15
+ 81.2n 0.15
+ 81.25n 0.01
+ {first_edge + 80n + 432p - 25p} 0.01
+ {first_edge + 80n + 432p + 25p} -0.15
+ 83.7n -0.15
+ 83.75n -0.01
+ {first_edge + 82.5n + 441p - 25p} -0.01
+ {first_edge + 82.5n + 441p + 25p} 0.15
+ 86.2n 0.15
+ 86.25n 0.01
+ {first_edge + 85n + 459p - 25p} 0.01
+ {first_edge + 85n + 459p + 25p} -0.15
+ 88.7n -0.15
+ 88.75n -0.01
+ {first_edge + 87.5n + 468p - 25p} -0.01
+ {first_edge + 87.5n + 468p + 25p} 0.15
+ 91.2n 0.15
+ 91.25n 0.01
+ {first_edge + 90n + 486p - 25p} 0.01
+ {first_edge + 90n + 486p + 25p} -0.15
+ 93.7n -0.15
+ 93.75n -0.01
+ {first_edge + 92.5n + 495p - 25p} -0.01
+ {first_edge + 92.5n + 495p + 25p} 0.15
+ 96.2n 0.15
+ 96.25n 0.01
+ {first_edge + 95n + 513p - 25p} 0.01
+ {first_edge + 95n + 513p + 25p} -0.15
+ 98.7n -0.15
+ 98.75n -0.01
+ {first_edge + 97.5n + 522p - 25p} -0.01
+ {first_edge + 97.5n + 522p + 25p} 0.15
+ 101.2n 0.15
+ 101.25n 0.01
+ {first_edge + 100n + 540p - 25p} 0.01
+ {first_edge + 100n + 540p + 25p} -0.15
+ 103.7n -0.15
+ 103.75n -0.01
+ {first_edge + 102.5n + 549p - 25p} -0.01
+ {first_edge + 102.5n + 549p + 25p} 0.15
+ 106.2n 0.15
+ 106.25n 0.01
+ {first_edge + 105n + 567p - 25p} 0.01
+ {first_edge + 105n + 567p + 25p} -0.15
+ 108.7n -0.15
+ 108.75n -0.01
+ {first_edge + 107.5n + 576p - 25p} -0.01
+ {first_edge + 107.5n + 576p + 25p} 0.15
+ 111.2n 0.15
+ 111.25n 0.01
+ {first_edge + 110n + 594p - 25p} 0.01
+ {first_edge + 110n + 594p + 25p} -0.15
+ 113.7n -0.15
+ 113.75n -0.01
+ {first_edge + 112.5n + 603p - 25p} -0.01
+ {first_edge + 112.5n + 603p + 25p} 0.15
+ 116.2n 0.15
+ 116.25n 0.01
+ {first_edge + 115n + 621p - 25p} 0.01
+ {first_edge + 115n + 621p + 25p} -0.15
+ 118.7n -0.15
+ 118.75n -0.01
+ {first_edge + 117.5n + 630p - 25p} -0.01
+ {first_edge + 117.5n + 630p + 25p} 0.15
+ 121.2n 0.15
+ 121.25n 0.01
+ {first_edge + 120n + 648p - 25p} 0.01
+ {first_edge + 120n + 648p + 25p} -0.15
+ 123.7n -0.15
+ 123.75n -0.01
+ {first_edge + 122.5n + 657p - 25p} -0.01
+ {first_edge + 122.5n + 657p + 25p} 0.15
+ 126.2n 0.15
+ 126.25n 0.01
+ {first_edge + 125n + 675p - 25p} 0.01
+ {first_edge + 125n + 675p + 25p} -0.15
+ 128.7n -0.15
+ 128.75n -0.01
+ {first_edge + 127.5n + 684p - 25p} -0.01
+ {first_edge + 127.5n + 684p + 25p} 0.15
+ 131.2n 0.15
+ 131.25n 0.01
+ {first_edge + 130n + 702p - 25p} 0.01
+ {first_edge + 130n + 702p + 25p} -0.15
+ 133.7n -0.15
+ 133.75n -0.01
+ {first_edge + 132.5n + 711p - 25p} -0.01
+ {first_edge + 132.5n + 711p + 25p} 0.15
+ 136.2n 0.15
+ 136.25n 0.01
+ {first_edge + 135n + 729p - 25p} 0.01
+ {first_edge + 135n + 729p + 25p} -0.15
+ 138.7n -0.15
+ 138.75n -0.01
+ {first_edge + 137.5n + 738p - 25p} -0.01
+ {first_edge + 137.5n + 738p + 25p} 0.15
+ 141.2n 0.15
+ 141.25n 0.01
+ {first_edge + 140n + 756p - 25p} 0.01
+ {first_edge + 140n + 756p + 25p} -0.15
+ 143.7n -0.15
+ 143.75n -0.01
+ {first_edge + 142.5n + 765p - 25p} -0.01
+ {first_edge + 142.5n + 765p + 25p} 0.15
+ 146.2n 0.15
+ 146.25n 0.01
+ {first_edge + 145n + 783p - 25p} 0.01
+ {first_edge + 145n + 783p + 25p} -0.15
+ 148.7n -0.15
+ 148.75n -0.01
+ {first_edge + 147.5n + 792p - 25p} -0.01
+ {first_edge + 147.5n + 792p + 25p} 0.15
+ 151.2n 0.15
+ 151.25n 0.01
+ {first_edge + 150n + 810p - 25p} 0.01
+ {first_edge + 150n + 810p + 25p} -0.15
+ 153.7n -0.15
+ 153.75n -0.01
+ {first_edge + 152.5n + 819p - 25p} -0.01
+ {first_edge + 152.5n + 819p + 25p} 0.15
+ 156.2n 0.15
+ 156.25n 0.01
+ {first_edge + 155n + 837p - 25p} 0.01
+ {first_edge + 155n + 837p + 25p} -0.15
+ 158.7n -0.15
+ 158.75n -0.01
+ {first_edge + 157.5n + 846p - 25p} -0.01
+ {first_edge + 157.5n + 846p + 25p} 0.15
+ 161.2n 0.15
+ 161.25n 0.01
+ {first_edge + 160n + 864p - 25p} 0.01
+ {first_edge + 160n + 864p + 25p} -0.15
+ 163.7n -0.15
+ 163.75n -0.01
+ {first_edge + 162.5n + 873p - 25p} -0.01
+ {first_edge + 162.5n + 873p + 25p} 0.15
+ 166.2n 0.15
+ 166.25n 0.01
+ {first_edge + 165n + 891p - 25p} 0.01
+ {first_edge + 165n + 891p + 25p} -0.15
+ 168.7n -0.15
+ 168.75n -0.01
+ {first_edge + 167.5n + 900p - 25p} -0.01
+ {first_edge + 167.5n + 900p + 25p} 0.15
+ 171.2n 0.15
+ 171.25n 0.01)
VLOCK2 lock2 0 PWL(0 -0.01
+ {first_edge + 0n + 0p - 25p} -0.01
+ {first_edge + 0n + 0p + 25p} 0.15
+ 3.7n 0.15
+ 3.75n 0.01
+ {first_edge + 2.5n + 18p - 25p} 0.01
+ {first_edge + 2.5n + 18p + 25p} -0.15
+ 6.2n -0.15
+ 6.25n -0.01
+ {first_edge + 5n + 27p - 25p} -0.01
+ {first_edge + 5n + 27p + 25p} 0.15
+ 8.7n 0.15
+ 8.75n 0.01
+ {first_edge + 7.5n + 45p - 25p} 0.01
+ {first_edge + 7.5n + 45p + 25p} -0.15
+ 11.2n -0.15
+ 11.25n -0.01
+ {first_edge + 10n + 54p - 25p} -0.01
+ {first_edge + 10n + 54p + 25p} 0.15
+ 13.7n 0.15
+ 13.75n 0.01
+ {first_edge + 12.5n + 72p - 25p} 0.01
+ {first_edge + 12.5n + 72p + 25p} -0.15
+ 16.2n -0.15
+ 16.25n -0.01
+ {first_edge + 15n + 81p - 25p} -0.01
+ {first_edge + 15n + 81p + 25p} 0.15
+ 18.7n 0.15
+ 18.75n 0.01
+ {first_edge + 17.5n + 99p - 25p} 0.01
+ {first_edge + 17.5n + 99p + 25p} -0.15
+ 21.2n -0.15
+ 21.25n -0.01
+ {first_edge + 20n + 108p - 25p} -0.01
+ {first_edge + 20n + 108p + 25p} 0.15
+ 23.7n 0.15
+ 23.75n 0.01
+ {first_edge + 22.5n + 126p - 25p} 0.01
+ {first_edge + 22.5n + 126p + 25p} -0.15
+ 26.2n -0.15
+ 26.25n -0.01
+ {first_edge + 25n + 135p - 25p} -0.01
+ {first_edge + 25n + 135p + 25p} 0.15
+ 28.7n 0.15
+ 28.75n 0.01
+ {first_edge + 27.5n + 153p - 25p} 0.01
+ {first_edge + 27.5n + 153p + 25p} -0.15
+ 31.2n -0.15
+ 31.25n -0.01
+ {first_edge + 30n + 162p - 25p} -0.01
+ {first_edge + 30n + 162p + 25p} 0.15
+ 33.7n 0.15
+ 33.75n 0.01
+ {first_edge + 32.5n + 180p - 25p} 0.01
+ {first_edge + 32.5n + 180p + 25p} -0.15
+ 36.2n -0.15
+ 36.25n -0.01
+ {first_edge + 35n + 189p - 25p} -0.01
+ {first_edge + 35n + 189p + 25p} 0.15
+ 38.7n 0.15
+ 38.75n 0.01
+ {first_edge + 37.5n + 207p - 25p} 0.01
+ {first_edge + 37.5n + 207p + 25p} -0.15
+ 41.2n -0.15
+ 41.25n -0.01
+ {first_edge + 40n + 216p - 25p} -0.01
+ {first_edge + 40n + 216p + 25p} 0.15
+ 43.7n 0.15
+ 43.75n 0.01
+ {first_edge + 42.5n + 234p - 25p} 0.01
+ {first_edge + 42.5n + 234p + 25p} -0.15
+ 46.2n -0.15
+ 46.25n -0.01
+ {first_edge + 45n + 243p - 25p} -0.01
+ {first_edge + 45n + 243p + 25p} 0.15
+ 48.7n 0.15
+ 48.75n 0.01
+ {first_edge + 47.5n + 261p - 25p} 0.01
+ {first_edge + 47.5n + 261p + 25p} -0.15
+ 51.2n -0.15
+ 51.25n -0.01
+ {first_edge + 50n + 270p - 25p} -0.01
+ {first_edge + 50n + 270p + 25p} 0.15
+ 53.7n 0.15
+ 53.75n 0.01
+ {first_edge + 52.5n + 288p - 25p} 0.01
+ {first_edge + 52.5n + 288p + 25p} -0.15
+ 56.2n -0.15
+ 56.25n -0.01
+ {first_edge + 55n + 297p - 25p} -0.01
+ {first_edge + 55n + 297p + 25p} 0.15
+ 58.7n 0.15
+ 58.75n 0.01
+ {first_edge + 57.5n + 315p - 25p} 0.01
+ {first_edge + 57.5n + 315p + 25p} -0.15
+ 61.2n -0.15
+ 61.25n -0.01
+ {first_edge + 60n + 324p - 25p} -0.01
+ {first_edge + 60n + 324p + 25p} 0.15
+ 63.7n 0.15
+ 63.75n 0.01
+ {first_edge + 62.5n + 342p - 25p} 0.01
+ {first_edge + 62.5n + 342p + 25p} -0.15
+ 66.2n -0.15
+ 66.25n -0.01
+ {first_edge + 65n + 351p - 25p} -0.01
+ {first_edge + 65n + 351p + 25p} 0.15
+ 68.7n 0.15
+ 68.75n 0.01
+ {first_edge + 67.5n + 369p - 25p} 0.01
+ {first_edge + 67.5n + 369p + 25p} -0.15
+ 71.2n -0.15
+ 71.25n -0.01
+ {first_edge + 70n + 378p - 25p} -0.01
+ {first_edge + 70n + 378p + 25p} 0.15
+ 73.7n 0.15
+ 73.75n 0.01
+ {first_edge + 72.5n + 396p - 25p} 0.01
+ {first_edge + 72.5n + 396p + 25p} -0.15
+ 76.2n -0.15
+ 76.25n -0.01
+ {first_edge + 75n + 405p - 25p} -0.01
+ {first_edge + 75n + 405p + 25p} 0.15
+ 78.7n 0.15
+ 78.75n 0.01
+ {first_edge + 77.5n + 423p - 25p} 0.01
+ {first_edge + 77.5n + 423p + 25p} -0.15
+ 81.2n -0.15
+ 81.25n -0.01
+ {first_edge + 80n + 432p - 25p} -0.01
+ {first_edge + 80n + 432p + 25p} 0.15
+ 83.7n 0.15
+ 83.75n 0.01
+ {first_edge + 82.5n + 450p - 25p} 0.01
+ {first_edge + 82.5n + 450p + 25p} -0.15
+ 86.2n -0.15
+ 86.25n -0.01
+ {first_edge + 85n + 459p - 25p} -0.01
+ {first_edge + 85n + 459p + 25p} 0.15
+ 88.7n 0.15
+ 88.75n 0.01
+ {first_edge + 87.5n + 477p - 25p} 0.01
+ {first_edge + 87.5n + 477p + 25p} -0.15
+ 91.2n -0.15
+ 91.25n -0.01
+ {first_edge + 90n + 486p - 25p} -0.01
+ {first_edge + 90n + 486p + 25p} 0.15
+ 93.7n 0.15
+ 93.75n 0.01
+ {first_edge + 92.5n + 504p - 25p} 0.01
+ {first_edge + 92.5n + 504p + 25p} -0.15
+ 96.2n -0.15
+ 96.25n -0.01
+ {first_edge + 95n + 513p - 25p} -0.01
+ {first_edge + 95n + 513p + 25p} 0.15
+ 98.7n 0.15
+ 98.75n 0.01
+ {first_edge + 97.5n + 531p - 25p} 0.01
+ {first_edge + 97.5n + 531p + 25p} -0.15
+ 101.2n -0.15
+ 101.25n -0.01
+ {first_edge + 100n + 540p - 25p} -0.01
+ {first_edge + 100n + 540p + 25p} 0.15
+ 103.7n 0.15
+ 103.75n 0.01
+ {first_edge + 102.5n + 558p - 25p} 0.01
+ {first_edge + 102.5n + 558p + 25p} -0.15
+ 106.2n -0.15
+ 106.25n -0.01
+ {first_edge + 105n + 567p - 25p} -0.01
+ {first_edge + 105n + 567p + 25p} 0.15
+ 108.7n 0.15
+ 108.75n 0.01
+ {first_edge + 107.5n + 585p - 25p} 0.01
+ {first_edge + 107.5n + 585p + 25p} -0.15
+ 111.2n -0.15
+ 111.25n -0.01
+ {first_edge + 110n + 594p - 25p} -0.01
+ {first_edge + 110n + 594p + 25p} 0.15
+ 113.7n 0.15
+ 113.75n 0.01
+ {first_edge + 112.5n + 612p - 25p} 0.01
+ {first_edge + 112.5n + 612p + 25p} -0.15
+ 116.2n -0.15
+ 116.25n -0.01
+ {first_edge + 115n + 621p - 25p} -0.01
+ {first_edge + 115n + 621p + 25p} 0.15
+ 118.7n 0.15
+ 118.75n 0.01
+ {first_edge + 117.5n + 639p - 25p} 0.01
+ {first_edge + 117.5n + 639p + 25p} -0.15
+ 121.2n -0.15
+ 121.25n -0.01
+ {first_edge + 120n + 648p - 25p} -0.01
+ {first_edge + 120n + 648p + 25p} 0.15
+ 123.7n 0.15
+ 123.75n 0.01
+ {first_edge + 122.5n + 666p - 25p} 0.01
+ {first_edge + 122.5n + 666p + 25p} -0.15
+ 126.2n -0.15
+ 126.25n -0.01
+ {first_edge + 125n + 675p - 25p} -0.01
+ {first_edge + 125n + 675p + 25p} 0.15
+ 128.7n 0.15
+ 128.75n 0.01
+ {first_edge + 127.5n + 693p - 25p} 0.01
+ {first_edge + 127.5n + 693p + 25p} -0.15
+ 131.2n -0.15
+ 131.25n -0.01
+ {first_edge + 130n + 702p - 25p} -0.01
+ {first_edge + 130n + 702p + 25p} 0.15
+ 133.7n 0.15
+ 133.75n 0.01
+ {first_edge + 132.5n + 720p - 25p} 0.01
+ {first_edge + 132.5n + 720p + 25p} -0.15
+ 136.2n -0.15
+ 136.25n -0.01
+ {first_edge + 135n + 729p - 25p} -0.01
+ {first_edge + 135n + 729p + 25p} 0.15
+ 138.7n 0.15
+ 138.75n 0.01
+ {first_edge + 137.5n + 747p - 25p} 0.01
+ {first_edge + 137.5n + 747p + 25p} -0.15
+ 141.2n -0.15
+ 141.25n -0.01
+ {first_edge + 140n + 756p - 25p} -0.01
+ {first_edge + 140n + 756p + 25p} 0.15
+ 143.7n 0.15
+ 143.75n 0.01
+ {first_edge + 142.5n + 774p - 25p} 0.01
+ {first_edge + 142.5n + 774p + 25p} -0.15
+ 146.2n -0.15
+ 146.25n -0.01
+ {first_edge + 145n + 783p - 25p} -0.01
+ {first_edge + 145n + 783p + 25p} 0.15
+ 148.7n 0.15
+ 148.75n 0.01
+ {first_edge + 147.5n + 801p - 25p} 0.01
+ {first_edge + 147.5n + 801p + 25p} -0.15
+ 151.2n -0.15
+ 151.25n -0.01
+ {first_edge + 150n + 810p - 25p} -0.01
+ {first_edge + 150n + 810p + 25p} 0.15
+ 153.7n 0.15
+ 153.75n 0.01
+ {first_edge + 152.5n + 828p - 25p} 0.01
+ {first_edge + 152.5n + 828p + 25p} -0.15
+ 156.2n -0.15
+ 156.25n -0.01
+ {first_edge + 155n + 837p - 25p} -0.01
+ {first_edge + 155n + 837p + 25p} 0.15
+ 158.7n 0.15
+ 158.75n 0.01
+ {first_edge + 157.5n + 855p - 25p} 0.01
+ {first_edge + 157.5n + 855p + 25p} -0.15
+ 161.2n -0.15
+ 161.25n -0.01
+ {first_edge + 160n + 864p - 25p} -0.01
+ {first_edge + 160n + 864p + 25p} 0.15
+ 163.7n 0.15
+ 163.75n 0.01
+ {first_edge + 162.5n + 882p - 25p} 0.01
+ {first_edge + 162.5n + 882p + 25p} -0.15
+ 166.2n -0.15
+ 166.25n -0.01
+ {first_edge + 165n + 891p - 25p} -0.01
+ {first_edge + 165n + 891p + 25p} 0.15
+ 168.7n 0.15
+ 168.75n 0.01
+ {first_edge + 167.5n + 909p - 25p} 0.01
+ {first_edge + 167.5n + 909p + 25p} -0.15
+ 171.2n -0.15
+ 171.25n -0.01)
VLOCK3 lock3 0 PWL(0 0.01
+ {first_edge + 0n + 9p - 25p} 0.01
+ {first_edge + 0n + 9p + 25p} -0.15
+ 3.7n -0.15
+ 3.75n -0.01
+ {first_edge + 2.5n + 18p - 25p} -0.01
+ {first_edge + 2.5n + 18p + 25p} 0.15
+ 6.2n 0.15
+ 6.25n 0.01
+ {first_edge + 5n + 36p - 25p} 0.01
+ {first_edge + 5n + 36p + 25p} -0.15
+ 8.7n -0.15
+ 8.75n -0.01
+ {first_edge + 7.5n + 45p - 25p} -0.01
+ {first_edge + 7.5n + 45p + 25p} 0.15
+ 11.2n 0.15
+ 11.25n 0.01
+ {first_edge + 10n + 63p - 25p} 0.01
+ {first_edge + 10n + 63p + 25p} -0.15
+ 13.7n -0.15
+ 13.75n -0.01
+ {first_edge + 12.5n + 72p - 25p} -0.01
+ {first_edge + 12.5n + 72p + 25p} 0.15
+ 16.2n 0.15
+ 16.25n 0.01
+ {first_edge + 15n + 90p - 25p} 0.01
+ {first_edge + 15n + 90p + 25p} -0.15
+ 18.7n -0.15
+ 18.75n -0.01
+ {first_edge + 17.5n + 99p - 25p} -0.01
+ {first_edge + 17.5n + 99p + 25p} 0.15
+ 21.2n 0.15
+ 21.25n 0.01
+ {first_edge + 20n + 117p - 25p} 0.01
+ {first_edge + 20n + 117p + 25p} -0.15
+ 23.7n -0.15
+ 23.75n -0.01
+ {first_edge + 22.5n + 126p - 25p} -0.01
+ {first_edge + 22.5n + 126p + 25p} 0.15
+ 26.2n 0.15
+ 26.25n 0.01
+ {first_edge + 25n + 144p - 25p} 0.01
+ {first_edge + 25n + 144p + 25p} -0.15
+ 28.7n -0.15
+ 28.75n -0.01
+ {first_edge + 27.5n + 153p - 25p} -0.01
+ {first_edge + 27.5n + 153p + 25p} 0.15
+ 31.2n 0.15
+ 31.25n 0.01
+ {first_edge + 30n + 171p - 25p} 0.01
+ {first_edge + 30n + 171p + 25p} -0.15
+ 33.7n -0.15
+ 33.75n -0.01
+ {first_edge + 32.5n + 180p - 25p} -0.01
+ {first_edge + 32.5n + 180p + 25p} 0.15
+ 36.2n 0.15
+ 36.25n 0.01
+ {first_edge + 35n + 198p - 25p} 0.01
+ {first_edge + 35n + 198p + 25p} -0.15
+ 38.7n -0.15
+ 38.75n -0.01
+ {first_edge + 37.5n + 207p - 25p} -0.01
+ {first_edge + 37.5n + 207p + 25p} 0.15
+ 41.2n 0.15
+ 41.25n 0.01
+ {first_edge + 40n + 225p - 25p} 0.01
+ {first_edge + 40n + 225p + 25p} -0.15
+ 43.7n -0.15
+ 43.75n -0.01
+ {first_edge + 42.5n + 234p - 25p} -0.01
+ {first_edge + 42.5n + 234p + 25p} 0.15
+ 46.2n 0.15
+ 46.25n 0.01
+ {first_edge + 45n + 252p - 25p} 0.01
+ {first_edge + 45n + 252p + 25p} -0.15
+ 48.7n -0.15
+ 48.75n -0.01
+ {first_edge + 47.5n + 261p - 25p} -0.01
+ {first_edge + 47.5n + 261p + 25p} 0.15
+ 51.2n 0.15
+ 51.25n 0.01
+ {first_edge + 50n + 279p - 25p} 0.01
+ {first_edge + 50n + 279p + 25p} -0.15
+ 53.7n -0.15
+ 53.75n -0.01
+ {first_edge + 52.5n + 288p - 25p} -0.01
+ {first_edge + 52.5n + 288p + 25p} 0.15
+ 56.2n 0.15
+ 56.25n 0.01
+ {first_edge + 55n + 306p - 25p} 0.01
+ {first_edge + 55n + 306p + 25p} -0.15
+ 58.7n -0.15
+ 58.75n -0.01
+ {first_edge + 57.5n + 315p - 25p} -0.01
+ {first_edge + 57.5n + 315p + 25p} 0.15
+ 61.2n 0.15
+ 61.25n 0.01
+ {first_edge + 60n + 333p - 25p} 0.01
+ {first_edge + 60n + 333p + 25p} -0.15
+ 63.7n -0.15
+ 63.75n -0.01
+ {first_edge + 62.5n + 342p - 25p} -0.01
+ {first_edge + 62.5n + 342p + 25p} 0.15
+ 66.2n 0.15
+ 66.25n 0.01
+ {first_edge + 65n + 360p - 25p} 0.01
+ {first_edge + 65n + 360p + 25p} -0.15
+ 68.7n -0.15
+ 68.75n -0.01
+ {first_edge + 67.5n + 369p - 25p} -0.01
+ {first_edge + 67.5n + 369p + 25p} 0.15
+ 71.2n 0.15
+ 71.25n 0.01
+ {first_edge + 70n + 387p - 25p} 0.01
+ {first_edge + 70n + 387p + 25p} -0.15
+ 73.7n -0.15
+ 73.75n -0.01
+ {first_edge + 72.5n + 396p - 25p} -0.01
+ {first_edge + 72.5n + 396p + 25p} 0.15
+ 76.2n 0.15
+ 76.25n 0.01
+ {first_edge + 75n + 414p - 25p} 0.01
+ {first_edge + 75n + 414p + 25p} -0.15
+ 78.7n -0.15
+ 78.75n -0.01
+ {first_edge + 77.5n + 423p - 25p} -0.01
+ {first_edge + 77.5n + 423p + 25p} 0.15
+ 81.2n 0.15
+ 81.25n 0.01
+ {first_edge + 80n + 441p - 25p} 0.01
+ {first_edge + 80n + 441p + 25p} -0.15
+ 83.7n -0.15
+ 83.75n -0.01
+ {first_edge + 82.5n + 450p - 25p} -0.01
+ {first_edge + 82.5n + 450p + 25p} 0.15
+ 86.2n 0.15
+ 86.25n 0.01
+ {first_edge + 85n + 468p - 25p} 0.01
+ {first_edge + 85n + 468p + 25p} -0.15
+ 88.7n -0.15
+ 88.75n -0.01
+ {first_edge + 87.5n + 477p - 25p} -0.01
+ {first_edge + 87.5n + 477p + 25p} 0.15
+ 91.2n 0.15
+ 91.25n 0.01
+ {first_edge + 90n + 495p - 25p} 0.01
+ {first_edge + 90n + 495p + 25p} -0.15
+ 93.7n -0.15
+ 93.75n -0.01
+ {first_edge + 92.5n + 504p - 25p} -0.01
+ {first_edge + 92.5n + 504p + 25p} 0.15
+ 96.2n 0.15
+ 96.25n 0.01
+ {first_edge + 95n + 522p - 25p} 0.01
+ {first_edge + 95n + 522p + 25p} -0.15
+ 98.7n -0.15
+ 98.75n -0.01
+ {first_edge + 97.5n + 531p - 25p} -0.01
+ {first_edge + 97.5n + 531p + 25p} 0.15
+ 101.2n 0.15
+ 101.25n 0.01
+ {first_edge + 100n + 549p - 25p} 0.01
+ {first_edge + 100n + 549p + 25p} -0.15
+ 103.7n -0.15
+ 103.75n -0.01
+ {first_edge + 102.5n + 558p - 25p} -0.01
+ {first_edge + 102.5n + 558p + 25p} 0.15
+ 106.2n 0.15
+ 106.25n 0.01
+ {first_edge + 105n + 576p - 25p} 0.01
+ {first_edge + 105n + 576p + 25p} -0.15
+ 108.7n -0.15
+ 108.75n -0.01
+ {first_edge + 107.5n + 585p - 25p} -0.01
+ {first_edge + 107.5n + 585p + 25p} 0.15
+ 111.2n 0.15
+ 111.25n 0.01
+ {first_edge + 110n + 603p - 25p} 0.01
+ {first_edge + 110n + 603p + 25p} -0.15
+ 113.7n -0.15
+ 113.75n -0.01
+ {first_edge + 112.5n + 612p - 25p} -0.01
+ {first_edge + 112.5n + 612p + 25p} 0.15
+ 116.2n 0.15
+ 116.25n 0.01
+ {first_edge + 115n + 630p - 25p} 0.01
+ {first_edge + 115n + 630p + 25p} -0.15
+ 118.7n -0.15
+ 118.75n -0.01
+ {first_edge + 117.5n + 639p - 25p} -0.01
+ {first_edge + 117.5n + 639p + 25p} 0.15
+ 121.2n 0.15
+ 121.25n 0.01
+ {first_edge + 120n + 657p - 25p} 0.01
+ {first_edge + 120n + 657p + 25p} -0.15
+ 123.7n -0.15
+ 123.75n -0.01
+ {first_edge + 122.5n + 666p - 25p} -0.01
+ {first_edge + 122.5n + 666p + 25p} 0.15
+ 126.2n 0.15
+ 126.25n 0.01
+ {first_edge + 125n + 684p - 25p} 0.01
+ {first_edge + 125n + 684p + 25p} -0.15
+ 128.7n -0.15
+ 128.75n -0.01
+ {first_edge + 127.5n + 693p - 25p} -0.01
+ {first_edge + 127.5n + 693p + 25p} 0.15
+ 131.2n 0.15
+ 131.25n 0.01
+ {first_edge + 130n + 711p - 25p} 0.01
+ {first_edge + 130n + 711p + 25p} -0.15
+ 133.7n -0.15
+ 133.75n -0.01
+ {first_edge + 132.5n + 720p - 25p} -0.01
+ {first_edge + 132.5n + 720p + 25p} 0.15
+ 136.2n 0.15
+ 136.25n 0.01
+ {first_edge + 135n + 738p - 25p} 0.01
+ {first_edge + 135n + 738p + 25p} -0.15
+ 138.7n -0.15
+ 138.75n -0.01
+ {first_edge + 137.5n + 747p - 25p} -0.01
+ {first_edge + 137.5n + 747p + 25p} 0.15
+ 141.2n 0.15
+ 141.25n 0.01
+ {first_edge + 140n + 765p - 25p} 0.01
+ {first_edge + 140n + 765p + 25p} -0.15
+ 143.7n -0.15
+ 143.75n -0.01
+ {first_edge + 142.5n + 774p - 25p} -0.01
+ {first_edge + 142.5n + 774p + 25p} 0.15
+ 146.2n 0.15
+ 146.25n 0.01
+ {first_edge + 145n + 792p - 25p} 0.01
+ {first_edge + 145n + 792p + 25p} -0.15
+ 148.7n -0.15
+ 148.75n -0.01
+ {first_edge + 147.5n + 801p - 25p} -0.01
+ {first_edge + 147.5n + 801p + 25p} 0.15
+ 151.2n 0.15
+ 151.25n 0.01
+ {first_edge + 150n + 819p - 25p} 0.01
+ {first_edge + 150n + 819p + 25p} -0.15
+ 153.7n -0.15
+ 153.75n -0.01
+ {first_edge + 152.5n + 828p - 25p} -0.01
+ {first_edge + 152.5n + 828p + 25p} 0.15
+ 156.2n 0.15
+ 156.25n 0.01
+ {first_edge + 155n + 846p - 25p} 0.01
+ {first_edge + 155n + 846p + 25p} -0.15
+ 158.7n -0.15
+ 158.75n -0.01
+ {first_edge + 157.5n + 855p - 25p} -0.01
+ {first_edge + 157.5n + 855p + 25p} 0.15
+ 161.2n 0.15
+ 161.25n 0.01
+ {first_edge + 160n + 873p - 25p} 0.01
+ {first_edge + 160n + 873p + 25p} -0.15
+ 163.7n -0.15
+ 163.75n -0.01
+ {first_edge + 162.5n + 882p - 25p} -0.01
+ {first_edge + 162.5n + 882p + 25p} 0.15
+ 166.2n 0.15
+ 166.25n 0.01
+ {first_edge + 165n + 900p - 25p} 0.01
+ {first_edge + 165n + 900p + 25p} -0.15
+ 168.7n -0.15
+ 168.75n -0.01
+ {first_edge + 167.5n + 909p - 25p} -0.01
+ {first_edge + 167.5n + 909p + 25p} 0.15
+ 171.2n 0.15
+ 171.25n 0.01)
