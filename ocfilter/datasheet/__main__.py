from ocfilter.datasheet import main

main()
