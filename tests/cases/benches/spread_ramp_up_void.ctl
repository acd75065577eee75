      if ramp = 1
        let start = start + 0.3
      end
