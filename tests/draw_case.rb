# ----------------------------------------------------------------------------
# draw_case.rb    draws a rule test case as GDS
# ----------------------------------------------------------------------------
#
# usage: klayout -b -r tests/draw_case.rb -rd case=TXT -rd output=GDS
#
# A case line "LAYER DATATYPE x1 y1 x2 y2" draws one box in um. Lines starting
# with "*" are comments, and "*> instance DX DY" draws every box in a child
# cell placed at DX DY, so that places are checked in top-cell coordinates.
# Lines "*> expect RULE X Y" and "*> expect clean" are read by tests/run.tcl.

def stop(message)
  $stderr.puts "draw_case: #{message}"
  exit 2
end

stop("use -rd case=TXT -rd output=GDS") unless $case && $output
stop("#{$case}: no such file") unless File.file?($case)

layout = RBA::Layout.new
layout.dbu = 0.001
top = layout.create_cell(File.basename($case, ".txt"))
target = top
boxes = 0

File.readlines($case).each_with_index do |line, index|
  place = "#{$case}:#{index + 1}"
  words = line.split

  if words.empty? || (words.first.start_with?("*") && words.first != "*>")
    next
  elsif words.first == "*>"
    next if words[1] == "expect"
    stop("#{place}: unknown directive #{line.strip}") unless words[1] == "instance" && words.size == 4
    stop("#{place}: a second instance") unless target.equal?(top)
    dx, dy = words[2..3].map { |word| Float(word) rescue stop("#{place}: #{word} is no number") }
    target = layout.create_cell("part")
    top.insert(RBA::DCellInstArray.new(target.cell_index, RBA::DTrans.new(dx, dy)))
    next
  end

  stop("#{place}: expected LAYER DATATYPE x1 y1 x2 y2, got #{line.strip}") unless words.size == 6
  number, datatype = words[0..1].map { |word| Integer(word, 10) rescue stop("#{place}: #{word} is no layer number") }
  x1, y1, x2, y2 = words[2..5].map { |word| Float(word) rescue stop("#{place}: #{word} is no number") }
  box = RBA::DBox.new(x1, y1, x2, y2)
  stop("#{place}: empty box") if box.width <= 0 || box.height <= 0
  target.shapes(layout.layer(number, datatype)).insert(box)
  boxes += 1
end

stop("#{$case}: no box") if boxes.zero?
layout.write($output)
