# End of the final report
# The stock script draws layout images after this hook. Nothing reads them, and
# they take about 4 CPU seconds.
exit
