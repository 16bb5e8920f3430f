read_lef {@tech@}
read_lef {@lef@}
foreach lib [[ord::get_db] getLibs] {
  foreach s [$lib getSites] { puts "SITE [$s getName] [$s getWidth] [$s getHeight]" }
  foreach m [$lib getMasters] { puts "MACRO [$m getName] [$m getWidth] [$m getHeight] [llength [$m getMTerms]]" }
}
