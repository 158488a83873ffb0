* Least or greatest of figures already measured

* The bench sets extreme_kind to least or greatest, extreme_names to a list of
* two or more scalar figures, and extreme_name to the name of the result. A
* figure made in another plot is named with that plot, as in ac3.mu_min.
.control
let extreme_valid = 0
if $?extreme_kind
  if $?extreme_names
    if $?extreme_name
      let extreme_valid = 1
    end
  end
end

* check the kind
if extreme_valid
  strcmp extreme_least $extreme_kind least
  strcmp extreme_greatest $extreme_kind greatest
  if ($extreme_least ne 0) & ($extreme_greatest ne 0)
    let extreme_valid = 0
  end
end

* Read each figure over a marker, so that a name with no vector leaves the
* marker behind and refuses the run rather than reusing the last value.
let extreme_count = 0
if extreme_valid
  foreach extreme_figure $extreme_names
    let extreme_next = 1e300
    let extreme_next = {$extreme_figure}
    if (length(extreme_next) ne 1) | (abs(extreme_next) ge 1e299)
      let extreme_valid = 0
    else
      if extreme_count eq 0
        let extreme_value = extreme_next
      else
        if $extreme_least eq 0
          let extreme_value = (extreme_value + extreme_next - abs(extreme_value - extreme_next))/2
        else
          let extreme_value = (extreme_value + extreme_next + abs(extreme_value - extreme_next))/2
        end
      end
      let extreme_count = extreme_count + 1
    end
  end
end

* report, and clear the inputs so that a later use must set its own
if extreme_valid & (extreme_count ge 2)
  let {$extreme_name} = extreme_value
  print {$extreme_name}
else
  echo "Error: an extreme needs least or greatest over two or more measured figures"
end
unset extreme_kind extreme_names extreme_name
.endc
