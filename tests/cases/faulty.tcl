# Generator that fails part way

namespace eval burail::gen::faulty {
    variable drives {1}
}

# The second device is below the nfet's least W, after the first is painted
proc burail::gen::faulty::build {drive} {
    burail::fet nfet_01v8 -w 0.36 -l 0.15 -at {0 0}
    burail::fet nfet_01v8 -w 0.3 -l 0.15 -at {2 0}
}
