from ocfilter.mc import main

main()
