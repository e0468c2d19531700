from ocfilter.corners import main

main()
