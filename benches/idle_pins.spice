* Self-test and mode pins held low through 1 kOhm
vidle idle 0 0
ridle1 idle sample 1k
ridle2 idle inject 1k
ridle3 idle sellow 1k
ridle4 idle selhigh 1k
ridle5 idle strobe 1k
ridle6 idle dc_en 1k
ridle7 idle test_en 1k
ccomp comp 0 5f
