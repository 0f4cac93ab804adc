* preamp, extracted by Magic
