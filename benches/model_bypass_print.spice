* Y-parameters of the current plot at 2.40, 2.44 and 2.48 GHz

.control
foreach name $parameters
  let part = real($name)
  let value = part[0]
  echo "bypass_{$name}_re_low = $&value"
  let value = part[1]
  echo "bypass_{$name}_re = $&value"
  let value = part[2]
  echo "bypass_{$name}_re_high = $&value"
  let part = imag($name)
  let value = part[0]
  echo "bypass_{$name}_im_low = $&value"
  let value = part[1]
  echo "bypass_{$name}_im = $&value"
  let value = part[2]
  echo "bypass_{$name}_im_high = $&value"
end
.endc
