puts "post_figure = 1"
